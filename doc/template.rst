Drawn template
==============

Notes
-----

- The template has four device rows: nmos, lower pmos, upper pmos, nmos. The lower pmos row ends at
  y = 2.485 um and the upper one starts at 2.955 um, so a gate column holds four devices with a poly
  cut under the VPWR rail (two poly.8 end caps and poly.2 between them). A gate column with one net
  in both pmos rows runs its poly across the rail. A topology may still draw one pfet across the
  rail as a strip (band p), beside other strips only.
- Each row keeps the edge that faces its rail, so a narrower device leaves its gap taller.
  adsel.draw computes what each gap's poly contacts, bars and li1 rows need and refuses a topology
  whose widths leave less. It stacks two features of other nets only where they come closer in x
  than poly.2 (poly) or li.3 (li1).
- The inverted enable (teb in einvp_4, on the pmos gates, and tei in einvn_4, on the nmos gates)
  needs poly contacts over gates of other nets, which a 0.6 um gap can't hold. In einvp_4 the teb
  contact sits over the TE bar beside it and needs 0.455 + 0.21 + 0.225 um, so the bottom gap is
  0.89 um, the bottom nmos row 0.42 um and the lower pmos row 0.90 um. In einvn_4 the tei contacts
  make the gaps 0.79 and 0.875 um.
- Two poly contacts of other nets one gate pitch apart turn their wide licon.8a enclosure along y,
  and the right one moves right until poly.2 and li.3 hold, still covering its gate.
- Nets pass the rail only as poly of one net in both pmos rows, or as li1 at a node column whose
  pmos rows carry one net (teb or tei at u 0, sp at u 4 and u 8, Z at u 6). Each row's shared node
  is strapped in met1 around Z.
- A met1 strap keeps off every pin and the pin's track, so that the router can put an mcon with its
  met1 enclosure over the pin. In einvn_4 the tei strap runs along the upper pmos row and goes up at
  u 3 (NU1 in doc/design_review.rst). ``make route`` holds each cell to it in all four orientations.
- nsdm stops 0.125 um above the bottom nmos row, at most at y = 1.015 um where hd cells stop, so
  that the hd tap's n+ implant keeps its nsdm.1 spacing from ours (signoff ``drc`` and
  ``abutment``). In einvp_4 it stops at 0.820 um.
- npc is drawn around each poly licon1 only, at least 0.27 um from the cell's sides, so that it
  never meets an hd neighbour's npc strip.
- The GDS is written with a fixed timestamp, so that a rebuild is byte-equal to the last one.
- A transmission gate's two gates are different nets in one column, and a 0.6 um gap can't hold a
  poly contact of each. The mux cells put a gate's nfet in one nmos row only and leave the other
  nmos row empty in that column. The pmos gate then reaches across the gap whose nmos row is empty
  to a poly bar of its net from the neighbouring gate's nfet (adsel.draw draws the reach only where
  that row is empty, tests/test_views.py). So each gap holds one contact per select net.
- mux2i_2 draws its pmos as strips of 1.8 um with nmos rows of 0.6 um, which leaves 0.945 um gaps
  for a li1 row at each level. Its nodes cross the gaps in met1, clear of the select rows in li1.
- tmux2i_2 keeps the split rows with 0.42 um nfets and 0.90 um pfets: its select inverter sits in
  the first column, the enable pair in the second, and sb crosses the bottom gap in met1.
- mux4_4 chains two mux2i_2 cores on S0, mirrored about their shared s0b node, then the S1
  inverter, the second-level gates and the output inverter. The second-level gates' nodes m01, xb
  and m23 share no rail with a neighbour, so the rows break for two empty columns on each side of
  them. m01 and m23 reach them along the pmos-side li1 rows of the two gaps, and xb leaves its nmos
  contact through the empty nmos place beside it. The strips are 1.7 um so that a pin on track
  y = 4.25 um keeps li.3 from the li1 row under it.

The template check
------------------

adsel/invariants.py reads each built GDS back and holds it to the template. ``make unit`` runs it
on every built cell, and tests/test_invariants.py moves each limit one 0.005 um grid step past it,
on small drawn cases and on each built cell.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - item
     - held to
     - from
   * - prBoundary
     - one rectangle, y 0 to 5.44 um, a whole number of 0.46 um sites
     - tech/template.csv
   * - met1 rails
     - VGND at y = 0 and 5.44 um, VPWR at 2.72 um, each exactly 0.48 um tall along the whole cell
       width: no notch, no bulge, no met1 joined to it outside its band, nothing past a cell side,
       each labelled with its own net only
     - tech/template.csv
   * - nwell
     - one rectangle, y 1.305 to 4.135 um, 0.19 um past both cell sides
     - tech/template.csv
   * - hvtp
     - over every pfet gate
     - the devices of the plan of record, section 2
   * - areaid.standardc
     - over the whole cell
     - the plan of record, section 6
   * - li1 pins
     - centred on the hd li1 track grid, at least 0.17 x 0.17 um, wholly inside one li1 piece, one
       label name each, on a net (li1 and met1 joined by mcon) that carries no other label, all pins
       of one name on one net
     - pin size: the smallest li1 pin shape (67/16) of sky130_fd_sc_hd__einvp_4, einvn_4,
       mux2i_2 and mux4_4 in the kit's sky130_fd_sc_hd.gds, 0.17 x 0.17 um, read back by
       tests/test_template.py
   * - gates
     - nfet under nsdm outside nwell, pfet under psdm inside nwell, L at least 0.15 um, W at least
       0.36 um (difftap.2 under areaid.standardc, and the nfet minimum of tech/template.csv)
     - tech/template.csv, rules/sky130.csv
   * - device rows
     - every nfet in the bottom nmos row (diffusion top at most 0.89 um) or the top one (bottom at
       least 4.55 um), every pfet wholly in the lower pmos row (1.485 to 2.485 um), wholly in the
       upper one (2.955 to 3.955 um) or a strip across the rail (1.485 to 3.955 um), measured on the
       diffusion in the gate's column
     - rules/sky130.csv (difftap.8, difftap.9, nsd.5a, poly.8, poly.2) and tech/template.csv
   * - taps
     - no diffusion that would be a well tap, nothing on the kit's tap layer
     - the plan of record, section 2
   * - diffusion past each gate
     - at least 0.25 um clear of poly past both channel edges, over the gate's whole width
     - rules/sky130.csv (poly.7)
   * - nwell around p diffusion
     - at least 0.18 um past every side of each p diffusion, gates included
     - rules/sky130.csv (difftap.8)
   * - poly contacts
     - every licon1 on poly at least 0.11 um from psdm, npc at least 0.1 um past each side
     - rules/sky130.csv (licon.9, licon.15)
   * - cuts
     - every licon1 and mcon exactly 0.17 x 0.17 um
     - rules/sky130.csv (licon.1, ct.1)
   * - implants
     - nsdm and psdm at least 0.125 um past every side of each diffusion they touch
     - rules/sky130.csv (nsd.5a, psd.5a)

The row check measures the diffusion in each gate's column only, so a wider source or drain beside a
gate is not held to its row. The nwell check holds a p drain 0.18 um inside the nwell, but nothing
holds it clear of the poly cut, nor an n drain below its row's limit. Nothing holds an nmos row's
outer edge to the cell edge either.

One case is a listed miss (adsel:check:invariants_pin_net). A pin moved onto a net that carries no
other label is taken as that net's name, because the check reads no schematic.
tests/test_invariants.py keeps the case as an expected failure.
