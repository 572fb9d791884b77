operating_point testbench: driver40_core on the line ladders, rated operation, DC

* The sparam bench's fixture as it stands at DC: the bias tee a short from the supply to OUT, the
* source's DC block open, VTERM tied to VCC. A zero-volt source in each OUT tap reads that cell's Q2
* collector current.
Xcore IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 C1 C2 C3 C4 C5 C6 C7 C8 T1 T2 T3 T4 T5 T6 INEND
+ VCC VTERM IREF VSS driver40_core
VGROUND VSS 0 0

* supplies and reference, ramped together over 1 us
VSUPPLY SUPPLY 0 pwl(0 0 1u {vdd})
LVCC SUPPLY VCC 0.3n
LVTERM SUPPLY VTERM 0.3n
IREF SUPPLY IREF pwl(0 0 1u 100u)

* input line
XIN0 IN IN1 VSS driver40_in_end
XIN1 IN1 IN2 VSS driver40_in
XIN2 IN2 IN3 VSS driver40_in
XIN3 IN3 IN4 VSS driver40_in
XIN4 IN4 IN5 VSS driver40_in
XIN5 IN5 IN6 VSS driver40_in
XIN6 IN6 IN7 VSS driver40_in
XIN7 IN7 IN8 VSS driver40_in
XIN8 IN8 INEND VSS driver40_in_end

* extension, lead and output line
XE1 T2 T1 VSS driver40_ext
XE2 T3 T2 VSS driver40_ext
XE3 T4 T3 VSS driver40_ext
XE4 T5 T4 VSS driver40_ext
XE5 T6 T5 VSS driver40_ext
XLEAD NEAR T1 VSS driver40_lead
XO0 NEAR OUT1 VSS driver40_out_0
XO1 OUT1 OUT2 VSS driver40_out_1
XO2 OUT2 OUT3 VSS driver40_out_2
XO3 OUT3 OUT4 VSS driver40_out_3
XO4 OUT4 OUT5 VSS driver40_out_4
XO5 OUT5 OUT6 VSS driver40_out_5
XO6 OUT6 OUT7 VSS driver40_out_6
XO7 OUT7 OUT8 VSS driver40_out_7
XO8 OUT8 OUT VSS driver40_out_8
VC1 OUT1 C1 0
VC2 OUT2 C2 0
VC3 OUT3 C3 0
VC4 OUT4 C4 0
VC5 OUT5 C5 0
VC6 OUT6 C6 0
VC7 OUT7 C7 0
VC8 OUT8 C8 0

* bias tee
RTEE SUPPLY OUT 1m

.control
* every extracted rppd and rsil body sits on a substrate piece of its own; see the sparam bench
option klu rshunt=1e9

* Newton, gmin and source stepping all lose the extracted core at one corner or another, with the
* sparam bench's nodeset or a fuller one, so the supplies ramp up in a transient and the currents
* are read at its end, 2 us after the ramp.
tran 5n 3u
let last = length(time) - 1

* each cell's Q2 collector current, judged one by one, then the least and the largest
let current1 = 1e3 * i(vc1)[last]
let current2 = 1e3 * i(vc2)[last]
let current3 = 1e3 * i(vc3)[last]
let current4 = 1e3 * i(vc4)[last]
let current5 = 1e3 * i(vc5)[last]
let current6 = 1e3 * i(vc6)[last]
let current7 = 1e3 * i(vc7)[last]
let current8 = 1e3 * i(vc8)[last]
echo "cell_current_ma = $&current1"
echo "cell_current_ma = $&current2"
echo "cell_current_ma = $&current3"
echo "cell_current_ma = $&current4"
echo "cell_current_ma = $&current5"
echo "cell_current_ma = $&current6"
echo "cell_current_ma = $&current7"
echo "cell_current_ma = $&current8"
compose currents values $&current1 $&current2 $&current3 $&current4 $&current5 $&current6 $&current7 $&current8
if length(currents) = 8
  let cell_current_min_ma = vecmin(currents)
  let cell_current_max_ma = vecmax(currents)
  echo "cell_current_min_ma = $&cell_current_min_ma"
  echo "cell_current_max_ma = $&cell_current_max_ma"
end
.endc

.end
