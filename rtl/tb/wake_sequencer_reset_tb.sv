// Reset test of wake_sequencer: every flop starts at x, and no output may be x after a por pulse

`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

    localparam int PERIOD = 500;
    localparam int RUN_CYCLES = 2048 + 40;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Copies
    // early: pd low, a short por at 1 ns, before the first clock edge
    // powered_down: pd rising at 1 ps and the same por, pd released after ten cycles
    // pd_from_zero: pd high from time zero, checked from the first falling clock edge after the por
    // late: pd low, clock running on x for five cycles, then a por that spans a clock edge
    // A pd high from time zero gives the edge-triggered model of the asynchronous clear no event, so that
    // copy's chain stays x until the first phase-1 edge, which the clock gate passes because por starts
    // the wait. The co-simulation include raises pd at 1 ps for the same reason.
    localparam int COPIES = 4;
    logic [COPIES-1:0] pd = 4'b0100;
    logic [COPIES-1:0] por = '0;
    logic [COPIES-1:0] reset_done = '0;
    logic [3:0] outputs [COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        wake_sequencer dut (
            .clk,
            .pd(pd[copy]),
            .por(por[copy]),
            .bias_en(outputs[copy][3]),
            .boost_en(outputs[copy][2]),
            .cmfb_en(outputs[copy][1]),
            .ready(outputs[copy][0])
        );
    end

    string names[COPIES] = '{"early", "powered_down", "pd_from_zero", "late"};
    int checks = 0;
    int failures = 0;
    int listed = 0;
    bit [COPIES-1:0] reached_ready = '0;

    task automatic check_known(input int copy);
        checks++;
        if ($isunknown(outputs[copy])) begin
            failures++;
            if (listed < 20)
                $display("MISS %s at %0t ns: outputs %b after por", names[copy], $time, outputs[copy]);
            listed++;
        end
        if (outputs[copy][0] === 1'b1)
            reached_ready[copy] = 1'b1;
    endtask

    always @(negedge clk)
        for (int copy = 0; copy < COPIES; copy++)
            if (reset_done[copy])
                check_known(copy);

    initial begin
        #0.001;
        pd[1] = 1'b1;
        #0.999;
        por[2:0] = 3'b111;
        #2;
        por[2:0] = 3'b000;
        reset_done[1:0] = 2'b11;
        #1;
        check_known(0);
        check_known(1);
        @(negedge clk);
        reset_done[2] = 1'b1;
    end

    initial begin
        repeat (10) @(posedge clk);
        #100;
        pd[2:1] = 2'b00;
    end

    initial begin
        repeat (5) @(posedge clk);
        #100;
        por[3] = 1'b1;
        #600;
        por[3] = 1'b0;
        reset_done[3] = 1'b1;
        #1;
        check_known(3);
    end

    initial begin
        repeat (RUN_CYCLES) @(posedge clk);
        @(negedge clk);
        for (int copy = 0; copy < COPIES; copy++) begin
            checks++;
            if (!reached_ready[copy]) begin
                failures++;
                $display("MISS %s: no ready within %0d cycles after por", names[copy], RUN_CYCLES);
            end
        end
        $display("wake_sequencer_reset_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
