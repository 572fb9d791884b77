* 6 dB pi attenuator, 50 ohm at both ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in 0 150.48
R2 in out 37.35
R3 out 0 150.48
.control
set wr_singlescale
set wr_vecnames
sp dec 10 100e6 130e9
wrdata sparam_attenuator.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
