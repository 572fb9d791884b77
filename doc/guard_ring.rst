Guard-ring check
================

``make check-guard-rings`` reads every ``build/gds/*.gds`` after ``make layouts`` and holds each
npn13G2 and each MOS device in it to a ptap guard ring tied to VSS. ``make check`` runs it, so CI
does. The check is our own (``saulen/checks/guard_ring.py``, KLayout Python); signoff's drc and lvs
do not ask for a guard ring. The fault ``missing_guard_ring`` leaves both of the gain cell's rings
out and ``missing_transistor_ring`` only the transistors' own ring, and the check must catch each.

What it requires
----------------

The layout is flattened, so devices in subcells count. The devices are found by layer, as the
kit's LVS deck finds them:

- an npn is a TRANS marker (26/0), named by the kit's ``npn13G2`` text; its outline is the
  marker (one in NWell, which the kit's LVS would not take for an npn, is still counted);
- a MOS device is an Activ island that GatPoly crosses outside TRANS, PolyRes and RES, named
  ``sg13_lv_nmos``, ``sg13_hv_pmos`` and so on by its pSD and ThickGateOx; its outline is the
  Activ island. rppd, rsil and cmim have no gate over Activ, so they are not devices here.

A ring is a merged polygon of ptap (Activ and pSD, outside NWell, less GatPoly) with a hole that
holds the device. A device passes when one ring around it has all of:

- contacts on it with Metal1 over them;
- that Metal1 carries a text ``VSS`` on a Metal1 layer (8/0, 8/2 or 8/25), or joins one on Metal1;
- a width of at least ``[guard_ring].width_um`` everywhere (1.0 um now), measured on the ptap;
- every side of the device's box at most ``[guard_ring].clearance_max_um`` (8.0 um now) from
  the ring's inner edge, or from the next device inside the same ring where one faces that side.

Each side is measured straight outward over its whole length, and its figure is the largest gap
along it. So a row of mirror units in one ring is judged by the gaps inside the row and at its
ends, and a device 2 um from one side of a large ring and 60 um from the others fails on the far
sides. A side whose stretches see different things (a notched hole, or a neighbour that covers
part of the side) takes its farthest stretch. The generators hold their own layouts to the same
rule before Magic runs (``saulen.cells.guard_ring.clearance``), on the device boxes they draw.

The limits come from ``designs/driver40.toml`` through ``saulen.design.guard_ring``; a missing or
out-of-range ``[guard_ring]`` fails. The kit's npn13G2 PCell draws its own ptap ring with no
contacts; that ring is skipped, and a device that has only such a ring fails with "no guard ring
encloses it".

Output
------

One line per device (GDS, kind, centre in um, verdict and the ring's width and distance or the
reason), ``NAME.gds: no npn13G2 or MOS device`` for a GDS without one, then ``guard rings: PASS``
or ``guard rings: FAIL (N devices)``, with a non-zero exit on any failure. A missing or unreadable
GDS, a folder with no GDS and a GDS without exactly one top cell fail too. On other files::

    python3 -m saulen.checks.guard_ring [--design FILE] GDS_OR_FOLDER ...

``tests/test_guard_ring.py`` writes its layouts from ``tests/cases/guard_ring_layouts.py`` and
tries a one-grid-step gap, a ring one grid step too narrow, a device one grid step too far on each
side in turn, two devices sharing a ring with the far one first and second, a gap inside a row,
notched holes and partial neighbours, two devices of which one has no ring, a ring on VDD,
passives only, MOS in rings, missing and garbled GDS, and the built gain cell.

What it does not check
----------------------

- The sides are those of the device's box. A device whose outline is not a rectangle is
  judged as its box.
- Contacts and Metal1 need only be on the ring somewhere; their density along it and a closed
  Metal1 ring are not checked. Nor is an ntap ring around NWell, nor any DRC rule of the ring.
- The VSS tie is on Metal1 alone: a ring reaching VSS through upper metals or a subcell port not
  labelled on Metal1 fails, and a ``VSS`` text anywhere on the joined Metal1 is taken as the net.
- Two npn markers that touch count as one device, and a MOS whose Activ merges with a ring's
  Activ (a butted tap on the ring) is not seen inside that ring. The width is taken on the whole
  merged ptap polygon, so a narrow ptap stub joined to a ring fails the ring.
- Other devices (pnp, diodes, varactors, ESD) are not looked for.
