"""Frequencies and timing of the receiver testbench, as benches/receiver_stimulus.inc sets them."""

F_RF = 925e6
F_LO = 915e6
F_IF = F_RF - F_LO
SETTLE = 80e-9
