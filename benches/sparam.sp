sparam testbench: driver40_core on the line ladders, rated operation, 0.1 to 110 GHz

* Test fixture: the source port behind a DC block, the 40 ohm load port behind a bias tee that
* feeds OUT from the supply, and 0.3 nH in the supply connections of VCC and VTERM. VTERM is tied
* to VCC, as in rated operation.
Xcore IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T1 T2 T3 T4 T5 T6 INEND
+ VCC VTERM IREF VSS driver40_core
VGROUND VSS 0 0

* supplies and reference
VSUPPLY SUPPLY 0 {vdd}
LVCC SUPPLY VCC 0.3n
LVTERM SUPPLY VTERM 0.3n
IREF SUPPLY IREF 100u

* source port and input line
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
CBLOCK PORT1 IN 1m
XIN0 IN IN1 VSS driver40_in_end
XIN1 IN1 IN2 VSS driver40_in
XIN2 IN2 IN3 VSS driver40_in
XIN3 IN3 IN4 VSS driver40_in
XIN4 IN4 IN5 VSS driver40_in
XIN5 IN5 IN6 VSS driver40_in
XIN6 IN6 IN7 VSS driver40_in
XIN7 IN7 IN8 VSS driver40_in
XIN8 IN8 INEND VSS driver40_in_end

* extension over the fingers, the lead that compensates their capacitance, then the output line;
* VSPLIT and ITERM measure the termination with its lead alone
XE1 T2 T1 VSS driver40_ext
XE2 T3 T2 VSS driver40_ext
XE3 T4 T3 VSS driver40_ext
XE4 T5 T4 VSS driver40_ext
XE5 T6 T5 VSS driver40_ext
XLEAD NEAR T1 VSS driver40_lead
VSPLIT NEAR NEARLINE 0
ITERM 0 NEAR dc 0 ac 0
XO0 NEARLINE OUT1 VSS driver40_out_0
XO1 OUT1 OUT2 VSS driver40_out_1
XO2 OUT2 OUT3 VSS driver40_out_2
XO3 OUT3 OUT4 VSS driver40_out_3
XO4 OUT4 OUT5 VSS driver40_out_4
XO5 OUT5 OUT6 VSS driver40_out_5
XO6 OUT6 OUT7 VSS driver40_out_6
XO7 OUT7 OUT8 VSS driver40_out_7
XO8 OUT8 OUT VSS driver40_out_8

* load port behind the bias tee
LTEE SUPPLY OUT 1m
CTEE OUT PORT2 1m
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 40

* A plain operating point of the extracted core loses the npn13G2 thermal nodes at the slow-hot
* corners, and gmin and source stepping fail after it. Which corner fails changes with the order of
* the extracted netlist, which Magic does not hold from one run to the next, so the bias levels start
* from a line in vdd through their values at typical and the mean of the two slow-hot corners.
.nodeset v(xcore.xb_rm)={1.1453 + 0.496 * (vdd - 2.5)}
.nodeset v(xcore.xb_iout)={1.3690 + 1.342 * (vdd - 2.5)}
.nodeset v(xcore.xb_g)={1.3581 + 1.941 * (vdd - 2.5)}
.nodeset v(xcore.xb_d1)={1.2823 + 1.477 * (vdd - 2.5)}
.nodeset v(xcore.xb_tail)={0.9452 + 0.933 * (vdd - 2.5)}
.nodeset v(xcore.xb_rc)={2.1150 + 0.471 * (vdd - 2.5)}
.nodeset v(xcore.xb_re)={0.2812 + 0.154 * (vdd - 2.5)}
.nodeset v(xcore.xb_mb)={2.0040 + 0.774 * (vdd - 2.5)}
.nodeset v(xcore.xb_rb)={1.1710 + 0.406 * (vdd - 2.5)}
.nodeset v(xcore.xb_me)={1.2152 + 0.403 * (vdd - 2.5)}
.nodeset v(xcore.xb_castop)={2.0338 + 0.752 * (vdd - 2.5)}
.nodeset v(xcore.vbb)={1.2089 + 0.327 * (vdd - 2.5)}
.nodeset v(xcore.cas1)={1.9322 + 0.968 * (vdd - 2.5)}
.nodeset v(xcore.cas4)={1.9468 + 0.941 * (vdd - 2.5)}
.nodeset v(xcore.cas8)={2.0002 + 0.808 * (vdd - 2.5)}

.control
set wr_singlescale
set wr_vecnames

* Each extracted rppd and rsil body sits on a substrate piece of its own, which only a 1e15 ohm tie
* holds at DC, and the operating point fails on them. One gigaohm from every node gives them a DC
* path and draws nanoamperes from the supply.
option klu rshunt=1e9

* the sweep runs past 110 GHz, so that the stability band is covered by points
sp dec 100 100e6 115e9
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2

* reflection of the termination network against 40 ohm at the lead's near end, supply
* inductance and on-chip VTERM decoupling included
alter vport1 ac = 0
alter iterm ac = 1
ac dec 100 100e6 50e9
let termination_z = v(near) / (1 - i(vsplit))
let termination_gamma = mag((termination_z - 40) / (termination_z + 40))
meas ac termination_reflection max termination_gamma

* the same with an ideal VTERM supply: what the 0.3 nH adds, with the on-chip decoupling in place
set with_inductance = $curplot
alter lvterm = 1e-15
ac dec 100 100e6 50e9
let ideal_z = v(near) / (1 - i(vsplit))
let ideal_gamma = mag((ideal_z - 40) / (ideal_z + 40))
let supply_added = abs({$with_inductance}.termination_gamma - ideal_gamma)
meas ac supply_reflection_added max supply_added
.endc

.end
