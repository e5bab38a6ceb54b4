* rf_esd: primary ESD diode pair at an antenna pin

.subckt rf_esd pad vdd vss
* 0.23 pF with the other diode at the grounded pin, tuned into the match
* five 1 x 20 um stripes of N+ in the p-well, so the current spreads along the perimeter
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=210
* four 2 x 20 um stripes of P+ in an n-well at vdd
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=160 perim=176
.ends rf_esd
