* driver40 analysis: near-end reflection of the termination with supply inductance on VTERM
* Analysis deck with ideal stand-ins (one lumped 45.9 ohm termination, ideal supply), not a signed-off bench.

* Each network is driven with 1 A, so the voltage at its near node is its impedance.

* ideal VTERM
Ia 0 near_a dc 0 ac 1
Rterm_a near_a 0 45.9

* 0.3 nH supply, no decoupling
Ib 0 near_b dc 0 ac 1
Rterm_b near_b vterm_b 45.9
Lsupply_b vterm_b 0 0.3n

* 0.3 nH supply, 20 pF with 2 ohm
Ic 0 near_c dc 0 ac 1
Rterm_c near_c vterm_c 45.9
Lsupply_c vterm_c 0 0.3n
Rdamp_c vterm_c cap_c 2
Cdecouple_c cap_c 0 20p

* 0.3 nH supply, 20 pF with 3 ohm
Id 0 near_d dc 0 ac 1
Rterm_d near_d vterm_d 45.9
Lsupply_d vterm_d 0 0.3n
Rdamp_d vterm_d cap_d 3
Cdecouple_d cap_d 0 20p

* 0.3 nH supply, 20 pF with 4 ohm
Ie 0 near_e dc 0 ac 1
Rterm_e near_e vterm_e 45.9
Lsupply_e vterm_e 0 0.3n
Rdamp_e vterm_e cap_e 4
Cdecouple_e cap_e 0 20p

* 0.3 nH supply, 10 pF with 3 ohm
If 0 near_f dc 0 ac 1
Rterm_f near_f vterm_f 45.9
Lsupply_f vterm_f 0 0.3n
Rdamp_f vterm_f cap_f 3
Cdecouple_f cap_f 0 10p

* 1 nH supply, 20 pF with 3 ohm
Ig 0 near_g dc 0 ac 1
Rterm_g near_g vterm_g 45.9
Lsupply_g vterm_g 0 1n
Rdamp_g vterm_g cap_g 3
Cdecouple_g cap_g 0 20p

.control
ac dec 400 100meg 60g
foreach net a b c d e f g
  let gamma_{$net} = mag((v(near_{$net}) - 40)/(v(near_{$net}) + 40))
  meas ac gamma_{$net}_10g find gamma_{$net} at=10e9
  meas ac gamma_{$net}_30g find gamma_{$net} at=30e9
  meas ac gamma_{$net}_50g find gamma_{$net} at=50e9
  meas ac gamma_{$net}_max max gamma_{$net} from=100e6 to=50e9
end
.endc

.end
