* ota_core: folded-cascode OTA with four current-mode boosters
.subckt ota_core vdd vss xp xn outp outn cmc boost_en vbp vbn vcgn vcgp vmcn vmcp

xmain vdd vss xp xn outp outn cmc vbp vbn nfoldp nfoldn ngatep ngaten pfoldp pfoldn pgatep pgaten ota_main

* NMOS cascode boosters
xboostnp vdd vss nfoldp ngatep_boost boost_en vbn vcgn vmcn booster_n
xboostnn vdd vss nfoldn ngaten_boost boost_en vbn vcgn vmcn booster_n

* PMOS cascode boosters
xboostpp vdd vss pfoldp pgatep_boost boost_en vbp vcgp vmcp booster_p
xboostpn vdd vss pfoldn pgaten_boost boost_en vbp vcgp vmcp booster_p

* Cascode gate straps
* Each booster reaches its cascode gate through 8 squares of metal 1 drawn as a kit resistor (about
* 1.4 ohm). The strap is where the booster_loop bench breaks each loop: a current across it stands for
* a series voltage source, and the deck reads its resistance back.
rstrapnp ngatep_boost ngatep sky130_fd_pr__res_generic_m1 w=0.5 l=4
rstrapnn ngaten_boost ngaten sky130_fd_pr__res_generic_m1 w=0.5 l=4
rstrappp pgatep_boost pgatep sky130_fd_pr__res_generic_m1 w=0.5 l=4
rstrappn pgaten_boost pgaten sky130_fd_pr__res_generic_m1 w=0.5 l=4

.ends ota_core
