* Open-loop curves for the model, at the deck's 2 pF and at 4 pF per output
.control
set wr_singlescale
set wr_vecnames
let gain_re = real(gain)
let gain_im = imag(gain)
let input_current = (v(xp_drive) - v(xp)) / 10
let input_admittance = input_current / v(xp)
let input_re = real(input_admittance)
let input_im = imag(input_admittance)
wrdata open_loop_2p.dat gain_re gain_im input_re input_im
alter cload_p 4p
alter cload_n 4p
ac dec 20 10 10g
let gain = (v(outp) - v(outn)) / v(ac_in)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata open_loop_4p.dat gain_re gain_im
.endc
