Baoweave slice walk, path 1's segments 1, 2, 4 and 8 in I+ stepped by the sequencer from tester strobes
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* -50 dBm available at each input; walk high from the start with the R code pins left at the top setting
.param vs=2m rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=1

* tester timing
* The TIA takes walk from the pin, so the operating point already holds its doubled current. Each
* window ends one LO period short of the next strobe, so the first starts at 80.9 ns, after the
* 80 ns that every receiver bench settles. Every strobe leads its segment's one-period window by
* the same 60 ns of settling. Strobes 1 to 4 select steps 0 to 3. Each pulse starts half an edge
* early so that it crosses vdd/2 on time, and the run goes 1 ns past the last window, which ends
* where a fifth strobe would fall.
.param settle=60n window=100n first_window=82n reset_release=5n edge=100p
.csparam vdd_level={vdd}
.csparam reset_release={reset_release}
.csparam edge={edge}
.csparam first_strobe={first_window - settle - edge/2}
.csparam strobe_period={window + settle}
.csparam stop_time={first_window + 4*window + 3*settle + 1n}

.control
set num_threads=1
option klu
* Keep trtol at 7, which ngspice would cut to 1 for a netlist with XSPICE devices.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(strobe) v(xdut.walk_tia)
+ v(xdut.r1_park0) v(xdut.r1_park1) v(xdut.r1_park2) v(xdut.r1_park3)
+ v(xdut.r2_park0) v(xdut.r2_park1) v(xdut.r2_park2) v(xdut.r2_park3)

* reset held through the operating point and released early, as a tester does
alter @vresetn[dc] = 0
alter @vresetn[pulse] = [ 0 $&vdd_level $&reset_release $&edge $&edge 1 2 ]
alter @vstrobe[pulse] = [ 0 $&vdd_level $&first_strobe $&edge $&edge 10n $&strobe_period 4 ]
tran 50p $&stop_time
wrdata walk.dat v(out_ip) v(out_in) v(strobe) v(xdut.walk_tia)
+ v(xdut.r1_park0) v(xdut.r1_park1) v(xdut.r1_park2) v(xdut.r1_park3)
+ v(xdut.r2_park0) v(xdut.r2_park1) v(xdut.r2_park2) v(xdut.r2_park3)
.endc
.end
