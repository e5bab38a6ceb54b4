Baoweave weight fit, one code set: path 1 at a 10 MHz IF and path 2 at 20 MHz, or swapped in set 13
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* Sets 1 to 12 move segment floor((set-1)/3) of both paths to quadrant (set-1) mod 3 + 1.
.param codeset=0
.param moved={codeset - 1} segment_moved={floor(moved/3)} quadrant_moved={moved - 3*floor(moved/3) + 1}
.param code_moved={codeset < 0.5 ? 0 : (codeset > 12.5 ? 0 : quadrant_moved*pwr(4, segment_moved))}
.param vs=2m rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1={code_moved} code2={code_moved} park1=0 park2=0 rsel=7 csel=0 walk_on=0
.csparam set_run={codeset}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn)

* the second path's tone 10 MHz higher, so one run carries both paths apart
if set_run = 13
  alter @vs1[sin] = [ 0 2m 935e6 0 0 0 ]
else
  alter @vs2[sin] = [ 0 2m 935e6 0 0 0 ]
end
tran 50p 180n
wrdata weight_fit.dat v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
