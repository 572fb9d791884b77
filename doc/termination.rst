Termination
===========

The output line of driver40 is terminated at its near end by six rppd fingers spread along a
short extension of the line, so that each finger's capacitance becomes part of the line rather
than a lump at its end. Every finger runs from a tap on the extension to VTERM. VTERM is its own
port, tied to VCC in rated operation and raised alone in self-biased operation, when the fingers
carry the whole cell current. Two cells make it up: ``finger_resistor``, one finger with its via
stacks and ptap ring, and ``termination``, six of them with the VTERM bus.

Ports
-----

.. list-table:: termination
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - T1 to T6
     - inout
     - Taps on TopMetal2, one per finger, 25 um apart. T1 is where the extension meets the output
       line. The extension that joins them is drawn in driver40, so the taps are separate nets
       here.
   * - VTERM
     - supply
     - Return of every finger, on an 8 um TopMetal2 bus, taken under the third finger.
   * - VSS
     - ground
     - The fingers' ptap rings, joined on Metal1.

.. list-table:: finger_resistor
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - LINE
     - inout
     - TopMetal2 plate over the via stack of the line-side head.
   * - SUPPLY
     - inout
     - TopMetal2 plate over the via stack of the supply-side head.
   * - VSS
     - ground
     - ptap ring around the finger, which is also the rppd's body.

Design
------

Every finger is an rppd of w = 19.2 um and l = 19.965 um with ``b = 0``, 273.9 ohm in the kit's
closed form. Its width gives each head 56 contacts, enough for one sixth of 100 mA at 0.3 mA per
contact, and each head's stack to TopMetal2 has 47 Via1, 312 each of Via2 to Via4, 63 TopVia1
and 8 TopVia2, all above that share. ``designs/driver40.toml`` holds the finger count, size,
pitch, the self-biased current and the bus width, and ``saulen.design.termination`` refuses a
finger whose heads cannot hold its share, a length that misses finger_ohm by more than 1 %, or a
bus narrower than 100 mA needs at 16 mA/um plus 0.34 um of width loss. The generator also
refuses a pitch at which the finger rings would come within 0.5 um of each other.

The six fingers in parallel are 45.65 ohm and the stacks, extension and bus add 0.28 ohm at
typical, which brings the termination to about 45.9 ohm, as in the paper that driver40 follows.
The termination study works through both parts and the ladder that joins them.

.. image:: views/termination.png
   :alt: termination layout, six fingers in their rings with the VTERM bus below

Sign-off
--------

Both cells pass drc, lvs and pex in ``signoff run signoff/driver40.toml``. The
termination_dc bench joins the extracted termination's taps with five pitches of the extension's
ladder from the line model (``driver40_ext`` in ``build/models/driver40_lines.spice``), holds
VTERM at the corner's VCC and drives 1 mA into T1.

.. list-table:: termination_resistance (DC, T1 to VTERM), 40 to 52 ohm
   :header-rows: 1

   * - Corner
     - ohm
   * - typical
     - 46.03
   * - slow_hot_res_high
     - 51.07
   * - slow_hot_res_low
     - 41.96
   * - fast_cold_res_high
     - 50.32
   * - fast_cold_res_low
     - 41.35

The open_finger fault leaves out the strap from the third finger to the bus, in the layout only.
In the same run it moves the row to 49.6 to 61.3 ohm and fails it at three corners (at typical
and both res wcs corners). The two res bcs corners stay inside 52 ohm with five fingers.

The figures are from ``signoff run signoff/driver40.toml`` at commit 14e6be2. The layout is
148.2 um by 42.0 um (6223.8 um2 in signoff's area figure).

Not measured yet
----------------

The current_density_margin row, which holds these stacks and the bus to their ratings in both
operations, comes with the electromigration bench. The self-biased DC value, with the fingers
heated by about 76 mW each, has not been simulated.
