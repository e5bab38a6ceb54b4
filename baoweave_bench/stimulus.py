"""Frequencies and timing of the receiver testbench, as benches/receiver_stimulus.inc sets them."""

F_RF = 925e6
F_LO = 915e6
F_IF = F_RF - F_LO
# start-up settling before the first window; the bias lines still move after the LO starts
SETTLE = 40e-9
