Thick-oxide row template
========================

All numbers below live in ``template/row.tcl``. The Magic generators, the
KLayout finishing step and the site LEF generator read them from there. Rule
names and values are those of the SG13G2 Layout Rules.

Row and site
------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - rests on
   * - site HvCoreSite
     - 0.48 um wide
     - the Metal2 pitch of the kit's technology LEF, so pin tracks inside a
       cell land on Metal2 tracks
   * - height
     - 6.30 um
     - 0.40 + 1.60 + 1.90 + 2.00 + 0.40 (margin, NMOS band, gap, PMOS band,
       margin), 15 tracks of 0.42 um
   * - Metal1 rails
     - 0.44 um, centred on the bottom (VSS) and top (VDD) edges, full width
     - as wide as the kit's CoreSite rails
   * - Metal1 side clearance
     - 0.11 um from each side edge, for all Metal1 but the rails
     - half of M1.e (0.22), so two cells abut clean whatever the width and
       run of their Metal1
   * - device columns
     - contacts and gates alternate every 0.48 um
     - a contact centre lies at least 0.08 + 0.11 + 0.225 = 0.415 um from a
       gate centre (Cnt.a 0.16, Cnt.f 0.11, Gat.a3 0.45)
   * - gate length
     - 0.45 um NMOS, 0.40 um PMOS
     - Gat.a3 and Gat.a4

Vertical stack
--------------

The NMOS devices hang from the top of their band and the PMOS devices stand
on the bottom of theirs, so every gate ends in the gap and a device narrower
than its band leaves room at the rail.

.. list-table::
   :header-rows: 1

   * - band
     - from (um)
     - to (um)
     - rests on
   * - NMOS Activ
     - 0.40
     - 2.00
     - Activ at least 0.27 inside the outline (TGO.a), 0.40 chosen so that
       contact Metal1 stays 0.20 clear of the rail
   * - routing gap
     - 2.00
     - 3.90
     - NW.d1 0.62 plus NW.c1 0.62 need 1.24, widened to hold five Metal1 rows
   * - NWell
     - 2.95
     - 7.10
     - NW.d1 (2.95 - 2.00 = 0.95 of NWell space to N+ Activ) and NW.c1
       (3.90 - 2.95 = 0.95 of enclosure of P+ Activ); 0.80 past the top edge
       so that the flipped row above merges with it
   * - pSD
     - 2.95
     - 6.30
     - pSD.i1 0.40 (3.90 - 2.95 = 0.95) and pSD.j1 0.40 (2.95 - 2.00 = 0.95)
   * - PMOS Activ
     - 3.90
     - 5.90
     - 0.40 of margin to the top edge, TGO.a and TGO.c
   * - ThickGateOx
     - 0.00
     - 6.30
     - whole outline

The architecture's first choice put the PMOS band at 3.24 with the minimum gap
of 1.24 um. The first domino cell, dom_or2_std, could not be wired in Metal1
with two rows of poly contacts, because the dynamic node, the keeper's
feedback from Y and the clock all cross the gap between NMOS and PMOS
columns. We spent the 0.66 um of spare height on the gap, which now holds
five Metal1 rows at a pitch of 0.34 um (M1.a 0.16 plus M1.b 0.18), centred at
2.24 + 0.34 k for k = 0 to 4.

- A poly contact on row 0 has its cut 2.16 - 2.00 = 0.16 from NMOS Activ, and
  one on row 4 has 3.90 - 3.68 = 0.22 from PMOS Activ (Cnt.e 0.14).
- A Metal1 strap under the NMOS devices keeps 0.22 from the VSS rail (M1.e,
  a line wider than 0.3 um with a parallel run over 1 um). The first
  dom_or2_std had 0.18 there and failed M1.e in the kit's deck.

Bands drawn by the finishing step
---------------------------------

Magic derives ThickGateOx and pSD per device, growing hv diffusion by
0.27 um. The finishing step (``finish/finish.py``) adds both bands across the
whole cell width, so abutted cells and flipped rows merge into one band and
TGO.e and TGO.f (0.86) hold at every junction.

- Activ stays at least 0.27 um inside the outline (TGO.a), so Magic's own
  ThickGateOx never crosses it. A gate over Activ then lies at least 0.40 um
  inside the outline vertically and 0.735 um horizontally (TGO.c 0.34).
- The pSD band leaves out each N+ Activ inside it (the ntap of hv_tap) by a
  full-width hole 0.03 um beyond the tie (pSD.d1). The strips left above and
  below must stay at least 0.31 um (pSD.a, pSD.b).
- The step also writes prBoundary over the outline.

Pins
----

Metal2 tracks cross a cell at x = 0.24 + 0.48 k. Every signal pin is a Metal1
bar around one track, at least 0.50 um tall. It reaches 0.145 um to each side
of the track, which holds a Via1 (V1.a 0.19) with its endcap enclosure (V1.c1
0.05) across the bar. Gate columns fall between tracks, so an input bar
reaches from its poly contact to the nearer free track.

A bar that would come nearer a side edge than the side clearance stops at the
clearance. The generator fails if the bar then holds no Via1 with its endcaps
along the bar, which needs 0.105 um each side of the track (half of V1.a plus
V1.c 0.01). Y of hv_inv_x1 is the only such bar. It is 0.45 um wide and
reaches 0.13 um right of its track.

Taps
----

Logic cells have no ties. hv_tap is 1.44 um wide and holds one of each.

.. list-table::
   :header-rows: 1

   * - tie
     - Activ (um)
     - rests on
   * - N+ in NWell
     - x 0.32 to 1.12, y 3.60 to 5.90
     - NW.e1 0.62 (NWell 0.30 past the side plus 0.32 inside, and
       3.60 - 2.95 = 0.65 below); the pSD hole ends at 5.93, leaving
       0.37 of pSD to the top edge
   * - P+ in PWell
     - x 0.32 to 1.12, y 0.40 to 1.60
     - NW.f1 0.62 (2.95 - 1.60 = 1.35); Magic's own ThickGateOx around it
       stays 0.05 inside the side edges

One hv_tap stands at least every 36 um of row. LU.a and LU.b allow 20 um from
any diffusion to its tie, and a cell halfway between taps is 18 um from one.

Fill cells
----------

hv_fill1 and hv_fill4 close the gaps that placement leaves in a row. They
contain the two rails and the NWell band and no device or tie. The finishing
step adds ThickGateOx, pSD and prBoundary over them as over every other cell,
so the bands run on unbroken through a filled gap. Their LEF class is
CORE SPACER, and the Liberty files list them as physical only and dont_use,
with their area and supply pins.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
   * - hv_fill1
     - 1
     - 0.48
     - 3.024
   * - hv_fill4
     - 4
     - 1.92
     - 12.096

On its own, hv_fill1 has a ThickGateOx band only 0.48 um wide and fails
TGO.f (0.86 um) in the kit's deck. In a row it merges with the band of the
cell beside it, so we never place it in a row segment one site long.

Drivers
-------

hv_inv_x4 and hv_buf_x2 are drawn in fingers of hv_inv_x1's widths (NMOS
1.00 um, PMOS 2.00 um), because the device bands hold no wider NMOS than
1.6 um. Neighbouring fingers share their contacts, and the contacts at both
side edges go to the rails, so a cell abuts as hv_inv_x1 does.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - devices
   * - hv_inv_x4
     - 10
     - 4.80
     - 30.24
     - four fingers of each kind, rails on columns 1, 5 and 9, Y on 3 and 7
   * - hv_buf_x2
     - 8
     - 3.84
     - 24.192
     - the x1 stage on columns 1 to 3, two fingers of the x2 stage on 3 to 7,
       sharing the rail contact on column 3

In hv_inv_x4 one poly strip on gap row 2 joins the four gates under the A
pin, and a Metal1 wire on gap row 0 joins the two Y columns below it. In
hv_buf_x2 the node between the stages leaves column 1 on gap row 4 and
crosses over the poly of A, above the A pin, to the poly contact of the x2
gates. The A pin of hv_buf_x2 widens toward column 3, away from column 1.

How the numbers were checked
----------------------------

``make test`` on the commit that added this note ran the kit's KLayout DRC,
Magic and netgen LVS, LEF and abutment checks through ``signoff run`` on
hv_inv_x1, hv_tap and dom_or2_std (2026-12-20), with no violation. The
abutment check placed every pair of these cells side by side in every flip,
in rows that share rails.

The kit's M1.e check, as signoff runs it, marks no space between two wide
lines that face each other, such as Y of hv_inv_x1 beside a mirrored
hv_inv_x1, because KLayout runs the separation shielded by default. So on
2026-12-24, at the commit that set the side clearance, we placed the twelve
row cells in an array that holds every pair side by side in both flips, and
stacked on a shared VDD or VSS rail in both flips (1,728 junctions). A one-off KLayout script, not
kept in the repository, ran the deck's M1.e expression on it in KLayout's
transparent mode and marked nothing. The kit's back-end deck with the options
that signoff uses marked nothing either.

hv_inv_x4 and hv_buf_x2 were checked on 2026-12-21 by ``signoff run
signoff/hvlib.toml`` on the commit that added them. drc, abutment, lvs (two and four
devices after parallel fingers merge), pex, lef and original passed for
both, with the areas in the table above.

The fill cells were checked on 2026-12-21 by ``signoff run signoff/hvlib.toml
--only drc,abutment,lvs,pex,lef,original,liberty,logic,arcs``. It found no
violation in drc and abutment, matched both cells in lvs with no device and
two ports, passed their LEF and Liberty items and reported the areas in the
table above. The original check does not compare cells without devices, and
logic and arcs have nothing to simulate in them. The TGO.f violation of a lone
hv_fill1 comes from the kit's KLayout deck run by hand on
``build/gds/hv_fill1.gds`` the same day, with the options that signoff uses.
