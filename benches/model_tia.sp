Baoweave model block: TIA input impedance and transimpedance at 10 MHz, top setting
.param ia=4u

XBIAS vbp_lnta vbp vbp_park vdd 0 bias_gen
Vdd vdd 0 {vdd}
VTOP top 0 {vdd}
VLOW low 0 0

* 10 MHz test currents through 100 kohm, DC blocked
Vsp sp 0 sin(0 {ia*100k} 10meg)
Vsn sn 0 sin(0 {-ia*100k} 10meg)
Rsp sp bp 100k
Rsn sn bn 100k
Cbp bp inp 1u
Cbn bn inn 1u

Xdut inp inn outp outn top top top low low low low vbp vdd 0 tia

* summing-node wiring and the next stage, as in baoweave_rx and the receiver testbench
Cwp inp 0 80f
Cwn inn 0 80f
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(sp) v(bp) v(sn) v(bn)
tran 0.1n 400n
wrdata tia.dat v(inp) v(inn) v(outp) v(outn) v(sp) v(bp) v(sn) v(bn)
.endc
.end
