// Wakes the amplifier from power-down and after a power-on reset. pd or por clears every output at once, and
// the release passes a two-flop synchroniser on phase 1 whose second flop is bias_en, after which boost_en,
// cmfb_en and ready follow one cycle apart. After a por release only, the synchroniser first waits 2,048
// phase-1 cycles so that a slow supply ramp reaches its range, and pd high at a clock edge cancels that wait.
// The kit's clock gate runs phase 1 through the wait and the wake-up and stops it in power-down and at ready.

`timescale 1ns / 1ps

module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic por,
    output logic bias_en,
    output logic boost_en,
    output logic cmfb_en,
    output logic ready
);

    logic clear;
    logic waiting;
    logic [10:0] wait_count;

    logic release_sample;
    logic bias_state;
    logic boost_state;
    logic cmfb_state;
    logic ready_state;

    logic finished;
    logic clock_enable;
    logic gated_clock;

    assign clear = pd | por;

    // Clock gate
    assign finished = release_sample & ready;
    assign clock_enable = waiting | ~(pd | finished);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(clock_enable),
        .GCLK(gated_clock)
    );

    // Power-on wait
    // pd reaches this flop without a synchroniser. A pd edge close to a clock edge may cancel the wait or
    // not, and both are valid. Nothing reads the flop until the next clock low, so it has half a cycle to
    // settle. The cancel is synchronous because a flop with both por and pd as asynchronous controls would
    // simulate differently from the kit's cell when both are high and one falls.
    always_ff @(posedge gated_clock or posedge por) begin
        if (por) begin
            waiting    <= 1'b1;
            wait_count <= '0;
        end else if (waiting) begin
            waiting    <= ~pd & (wait_count != 11'd2047);
            wait_count <= wait_count + 11'd1;
        end
    end

    // Synchroniser and enable chain
    // Each step follows the gated outputs rather than its own flop, so any start state counts as the
    // ordered prefix it shows and grows by one step a cycle, never falling back.
    always_ff @(posedge gated_clock or posedge clear) begin
        if (clear) begin
            release_sample <= 1'b0;
            bias_state     <= 1'b0;
            boost_state    <= 1'b0;
            cmfb_state     <= 1'b0;
            ready_state    <= 1'b0;
        end else begin
            release_sample <= ~waiting;
            bias_state     <= release_sample | bias_en;
            boost_state    <= bias_en;
            cmfb_state     <= boost_en;
            ready_state    <= cmfb_en;
        end
    end

    // Ordered outputs
    // Each output is gated by the earlier ones, so the order also holds before the first clock edge.
    assign bias_en  = bias_state;
    assign boost_en = bias_state & boost_state;
    assign cmfb_en  = bias_state & boost_state & cmfb_state;
    assign ready    = bias_state & boost_state & cmfb_state & ready_state;

endmodule
