* 250 ohm from each tap to VSS, the fifth behind two zero-volt sources in parallel, whose currents
* no DC solution can split
.subckt cell_loads OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS
RCELL1 OUT1 VSS 250
RCELL2 OUT2 VSS 250
RCELL3 OUT3 VSS 250
RCELL4 OUT4 VSS 250
VFIRST OUT5 CELL5 0
VSECOND OUT5 CELL5 0
RCELL5 CELL5 VSS 250
RCELL6 OUT6 VSS 250
RCELL7 OUT7 VSS 250
RCELL8 OUT8 VSS 250
.ends
