Bias mirror
===========

bias_mirror is an NMOS current mirror of ratio 1:5. An external source drives 100 uA into IREF,
which flows through the diode-connected units to VSS, and the output units sink five times that
current at IOUT. Every unit is an sg13_hv_nmos of w = 10 um in two fingers of 5 um at l = 2 um,
so each carries 50 uA. Two units form the diode and ten form the output. The bias generator
uses the cell to copy its reference current.

The diode and output units share one row, so both see the same process gradients. The diode
units sit in the middle and the output units are split evenly on either side, which puts the
centroids of both devices at the row's centre. A dummy unit at each end, with gate, source and
drain on VSS, gives the outer output units the same neighbours as the inner ones. The row is
enclosed by a closed ptap ring tied to VSS.

::

   dummy  O O O O O  D D  O O O O O  dummy

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - IREF
     - input
     - Diode drains and every gate but the dummies'. A Metal3 track 0.8 um wide along the row,
       the farthest of the three tracks below it, labelled over the diode units.
   * - IOUT
     - output
     - Output drains, on the Metal3 track between the VSS and IREF tracks, labelled over the
       diode units.
   * - VSS
     - ground
     - Sources, bulk, the dummies and the guard ring. Labelled on the ring's Metal1.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 14 22 34 30

   * - Instance
     - Device
     - Size
     - d, g, s, b
   * - XM1
     - sg13_hv_nmos
     - w = 10 um, l = 2 um, ng = 2, m = 2
     - IREF, IREF, VSS, VSS
   * - XM2
     - sg13_hv_nmos
     - w = 10 um, l = 2 um, ng = 2, m = 10
     - IOUT, IREF, VSS, VSS
   * - XM3
     - sg13_hv_nmos
     - w = 10 um, l = 2 um, ng = 2, m = 2
     - VSS, VSS, VSS, VSS

Here w is the width of one unit over both its fingers, as the kit's model takes it.

Parameters
----------

The bias_mirror table of the driver40 design parameters sets the cell, and
``saulen.design.bias_mirror`` refuses a value outside the ranges below before Magic runs.
``saulen.netlist.check_bias_mirror`` holds the xschem netlist to the same table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Key
     - Value
     - Allowed
   * - iref_ua
     - 100
     - 1 to 1000
   * - unit_width_um
     - 10
     - fingers of 0.30 to 10 um each, a multiple of 0.01 um
   * - unit_length_um
     - 2
     - 0.45 to 10, a multiple of 0.01 um
   * - unit_fingers
     - 2
     - integer, 1 to 20
   * - diode_units
     - 2
     - integer, 1 to 8
   * - ratio
     - 5
     - integer, 1 to 20, and even when diode_units is odd

The least width and length are those of the kit's sg13_hv_nmos. Finger width and length must be
multiples of 10 nm, not only of the 5 nm layout grid, because Magic's generator centres each
finger on its origin and an odd number of 5 nm steps would put the finger's edges off the grid.
An odd number of output units around an odd diode cannot be symmetric, so the ratio must then
be even.

Layout
------

The row is drawn by ``saulen.mos.draw_row``, which places one Magic generator cell per unit and
straps it to horizontal Metal3 tracks. The gates go up to tracks above the row (VSS for the
dummies, then IREF). The contact columns alternate source and drain and go down on Metal2 to the
tracks below (VSS, IOUT, then IREF). The two IREF tracks are joined by a Metal2 link at the
row's left end, which makes the diode. Both VSS tracks are tied to the ring's Metal1 at both
ends through Via1 and Via2 stacks. The bias generator draws its NMOS and PMOS rows with the
same module.

The ring is 1.0 um wide. Every side of every unit's poly is at most 4.40 um from the ring or from
the next unit (4.58 um for the diffusion, as the guard-ring check measures it, both at commit f33c4a2), inside the 8 um
that the guard_ring table allows. The cell is 86.7 um by
15.2 um (1317.8 um2 in signoff's area figure).

Schematic figures
-----------------

The xschem netlist was simulated in ngspice at the typical MOS corner, with 100 uA driven into
IREF and IOUT held by a voltage source. The ratio is the current into IOUT over 100 uA.

.. list-table::
   :header-rows: 1

   * - V(IOUT)
     - IOUT / IREF
   * - 0.5 V
     - 4.873
   * - 1.0 V
     - 4.992
   * - 1.5 V
     - 5.056

IREF settles at 1.053 V, and the ratio passes 5 where IOUT sits near that voltage.
Most of the spread is the output units' channel-length modulation. The deck was run with the
kit's ``.spiceinit`` in the run folder and ``PDK=ihp-sg13g2``, as ``ngspice -b``, on the working
tree over commit ddd0bee before the cell was committed::

   * bias_mirror schematic at typical, IOUT swept
   .lib cornerMOShv.lib mos_tt
   .include build/netlists/bias_mirror.spice
   Iref 0 iref dc 100u
   Vout iout 0 dc 1.0
   X1 iref iout 0 bias_mirror
   .control
   set num_threads=1
   dc vout 0.5 1.5 0.5
   let ratio = -i(vout)/100u
   print v(iref) ratio
   .endc
   .end

The same deck on the extracted netlist of the sign-off run below gives 4.876, 4.997 and 5.061,
with IREF at 1.060 V.

Sign-off
--------

bias_mirror passes drc, lvs and pex in ``signoff run signoff/driver40.toml --only drc,lvs,pex``,
run after ``make all`` on a copy of the same tree. Its extraction takes wire resistance
(``parasitics = "rc"``) and gives 90.3 fF of wiring capacitance.

Not run yet
-----------

No bench judges the mirror. It has not been simulated at the other four corners, over
temperature, with mismatch, or at the IOUT voltages that the bias generator will give it.
