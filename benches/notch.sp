Baoweave notch depth, 45 degree tone, the model's code pair against both paths at the first code
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc
.include notch_codes.inc

* -50 dBm available at each input, rf2 lagging rf1 by 45 degrees
.param vs=2m rf2_phase=-45 ripple=0 ramp=0 clocks=1
* the bench runs the deck twice, both paths at the first code and then the code pair
.param notch=0
.param code1={p1_code} code2={notch > 0.5 ? p2_code : p1_code}
.param park1=0 park2=0 rsel=7 csel=0 walk_on=0

* run length
* The in-phase reference is measured over one IF period after 40 ns of settling, and runs half an
* LO period past it for the LO-period average. Its amplitude holds there to 0.015 dB of two
* periods at every corner, while the notch residual still settles, so the code pair runs two
* periods from 80 ns.
.csparam stop_time={notch > 0.5 ? 280n : 141n}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) v(rf2) v(src1) v(src2)
tran 50p $&stop_time
wrdata notch.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) v(rf2) v(src1) v(src2)
.endc
.end
