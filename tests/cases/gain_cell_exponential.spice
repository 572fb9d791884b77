* A stand-in gain cell of known figures for tests/test_gain_cell_benches.py, which fills in
* {nx1}, {nx2}, {re} and {ccas}. Q1 and Q2 are exponential current laws with 25 mV per e-fold,
* {nx1} and {nx2} units of 1e-17 A, and no base current; Re is {re} ohm and CAS has {ccas} to VSS.
.subckt gain_cell IN OUT CAS VSS
BQ1 mid emit I = {nx1} * 1e-17 * exp(min(v(in, emit), 1.5) / 0.025)
BQ2 OUT mid I = {nx2} * 1e-17 * exp(min(v(cas, mid), 1.5) / 0.025)
RE emit VSS {re}
CCAS CAS VSS {ccas}
.ends
