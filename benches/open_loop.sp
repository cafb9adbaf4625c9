open_loop: OTA gain and phase with 2 pF per output
.include $ROOT/benches/include/ota_fixture.inc
xota vdd 0 xp xn outp outn cmc_ota boost_en vbp vbn vcgn vcgp vmcn vmcp ota_core
.include $ROOT/benches/include/dc_point.ctl
.control
ac dec 20 10 10g
let gain = (v(outp) - v(outn)) / v(ac_in)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac ugf_hz when gain_db=0
meas ac phase_at_ugf find phase_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let phase_margin_deg = 180 + phase_at_ugf
let dc_gain_db = gain_db[0]
print ugf_mhz phase_margin_deg dc_gain_db

* Bode record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata open_loop.dat gain_db phase_deg
.endc
.end
