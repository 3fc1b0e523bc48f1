plot_response: wanted and image response at the tuned code, 0.3 to 10 MHz
.include ../spice/ossiq_core.spice
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
save vdd outip outin outqp outqn
.include tune.inc

* wanted, Q lagging I
ac dec 50 0.3meg 10meg
let wanted_i_db = db(mag(v(outip) - v(outin)))
let wanted_q_db = db(mag(v(outqp) - v(outqn)))
let code = real(frequency) * 0 + tune_now
wrdata plot_wanted.dat wanted_i_db wanted_q_db code
destroy all

* image, Q leading I
alter vqp acphase = 90
alter vqn acphase = -90
ac dec 50 0.3meg 10meg
let image_i_db = db(mag(v(outip) - v(outin)))
let image_q_db = db(mag(v(outqp) - v(outqn)))
let code = real(frequency) * 0 + tune_now
wrdata plot_image.dat image_i_db image_q_db code
.endc
.end
