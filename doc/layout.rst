Capacitor array layout
======================

The eight capacitor banks of the biquad (int1 and int2, I and Q, both sides) are drawn as one common-centroid array, ``ossiq_caparray``. It is an 18 by 18 grid of ``sky130_fd_pr__cap_mim_m3_1`` units of 18.315 um square, drawn by the kit's device generator in Magic. The inner 16 by 16 sites hold the banks and 16 spare dummies, and the outer ring holds 68 dummies. The placement and the order of the routing tracks come from ``tools/caparray_gen.py``, which also writes the netlist ``spice/ossiq_caparray.spice``, so the layout and the schematic share one source.

.. image:: ossiq_caparray.png
   :width: 320

Building
--------

``make layout`` writes the site table ``build/layout/ossiq_caparray.sites`` with ``tools/caparray_gen.py --sites`` and runs ``layout/ossiq_caparray.tcl`` in Magic in batch mode, which writes ``build/gds/ossiq_caparray.gds``. The site table holds the nets of every site and the bank order of every channel block. ``make plots`` draws ``doc/ossiq_caparray.png`` from that GDS with KLayout. The layout script stops if the generated unit is not 20.18 by 18.72 um, because the stub and strap offsets follow the generator's drawing.

Floorplan
---------

The array is 590.7 by 1122.5 um. Units are placed at a pitch of 21.5 um across and 59.52 um down. The horizontal spacing is set by two MIM rules: 1.2 um from a bottom plate to other metal 3 (capm.2b) and 1.34 um from a MIM to unrelated metal 3 (capm.11). The vertical pitch leaves a routing channel of 19 tracks under every row. The trunks lie at both sides of the grid, and the bars that join them lie below it.

Unit and plates
---------------

The kit's first MIM terminal is the top plate (the MIM contact and its metal 4), and the second is the bottom plate (metal 3). The netlist writes each unit as ``xc_rRR_cCC GROUP_BANK a_BANK``, so the bank's group node (``f``, ``g1``, ``g2``, ``g4`` or ``g8``) is drawn on the top plate and ``a_BANK`` on the bottom plate. The bottom plate's substrate capacitance therefore loads the amplifier output, and the top plate faces the switches and the virtual ground. The bottom plate is reached through the generator's via 3 strap on one side of each unit.

Units in odd columns are mirrored. Two neighbouring units then face each other strap to strap or plate to plate, and no bottom plate lies beside the top plate of another bank. Banks in the same place in I and Q lie two columns apart, so they are always mirrored alike.

Dummies
-------

Every dummy has its top plate joined to its strap, so both plates are on ``vss``. Dummies that are next to each other in a row are joined on metal 4. The two ring columns carry ``vss`` across every channel on metal 4 and tie the three shields of each channel.

Routing
-------

The channel under row ``r`` holds, from the top:

1. a ``vss`` shield,
2. eight group tracks of row ``r``, one per bank,
3. a ``vss`` shield,
4. eight bottom-plate tracks of row ``r + 1``, one per bank,
5. a ``vss`` shield.

Tracks are metal 3, 0.5 um wide at a 2 um pitch, and the trunks and bars use the same pitch. Each unit drops a metal 4 stub from its top plate through the whole group block, and another from its strap up through the whole bottom-plate block of the channel above. Each stub has one via 3, on its own bank's track. The group tracks are split at the middle of the array, so the left half of a row runs to the left trunks and the right half to the right trunks. Bottom-plate tracks run the full width to their trunks on the left.

In every block the two tracks of one integrator (``i1p`` and ``i1n``, for example) lie side by side. The four pairs lie in the zigzag order i1, i2, q2, q1 in rows 4, 8, 12 and 16, and from one row to the next every pair gives its place to the next pair of i1, i2, q1, q2. Over the array every two pairs therefore meet eight times in the bottom-plate blocks, and the pairs at the two shields are always an I pair and its Q pair. Neighbouring pairs alternate p-n and n-p, so they meet p to p or n to n, and the generator chooses for each block whether the p or the n tracks lie at the shields. Every bank's bottom-plate track lies at a shield in 4 of the 16 channels, and its ``f`` tracks in 4 of their 15 half rows.

All eight group tracks of a half row carry the same group, except in two half rows where the p banks hold their lone fixed unit and the n banks their lsb. There ``f`` and ``g1`` tracks meet only inside a pair. An off group follows its bank's output through its own units, so a ``g1`` track beside another integrator's ``f`` track would carry one output into the other integrator's summing node.

The trunks, from the array outwards, are:

- on the left, a ``vss`` trunk, then for each integrator its two bottom-plate trunks and a ``vss`` trunk,
- on both sides, for each integrator its ten group trunks (``f`` to ``g8`` of the p bank, then ``g8`` back to ``f`` of the n bank) and a ``vss`` trunk.

Every trunk of one kind therefore has the same neighbours, and no two integrators' trunks lie side by side. The bars below the array follow the order of the right side, starting with a ``vss`` bar. A track, shield or bar has a via 3 on every trunk of its own net that it crosses. The bottom-plate trunks stop at the foot of the array, above the bars. Ports are labelled on metal 4 at the lower ends of the left trunks.

Every stub crosses its whole block, every track runs the full width or half width, and every trunk and bar has the same length as the others of its kind, whatever bank it serves. The outer shields keep the plate edges of a row away from the tracks of the banks in that row. In a first cut without them, ``a_i1p`` had 16 fF more to ``f_i1p`` than any other bank to its own ``f``, and ``iq_error_pct`` was 0.15% with no mismatch.

Extraction
----------

Parasitics are extracted as capacitance only. Magic's rules for sky130A count the metal 4 over metal 3 overlap inside every unit, about 30 fF a unit, although the MIM top plate lies between those layers. The extracted array is therefore 4.5% larger than the schematic (10.69 pF against 10.23 pF for 15 units at tt). The same amount is added to every unit, so it moves the tuned code and not the I/Q match.

Benches
-------

``benches/array_iq.sp`` holds every port of the extracted array at 0 V with its own source, ``vss`` included, and drives one port at a time at 1 MHz. The currents into the other sources give the whole capacitance matrix, and what no port takes goes to the substrate, which is ``vss`` in the macro. The deck runs as two benches of ``signoff/ossiq_caparray.toml``.

``array`` prints ``iq_error_pct``, the worst relative difference between an I bank and the Q bank in the same place over all 16 codes, from the transcapacitances between each bottom plate and its own groups.

``loads`` passes the matrix to ``tools/array_loads.py``, which prints each node's capacitance to ``vss`` (substrate included) and to the other banks, and the figures below. The schematic array has no wiring, so ``loads`` fails there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``a_vss_spread_pct``
     - spread of the eight bottom plates' capacitance to vss, largest less smallest over smallest
     - ``array_plate_load``
   * - ``f_vss_spread_pct``
     - the same for the eight ``f`` nodes
     - ``array_fixed_load``
   * - ``g_vss_spread_pct``
     - the same for each switched group over the eight banks, the widest of the four
     - ``array_group_load``
   * - ``leak_ff``
     - worst differential coupling from one integrator's outputs into another integrator's summing nodes, over all 16 codes
     - ``array_leak``
   * - ``coupling_ff``
     - worst coupling from one bank's outputs into the summing nodes of a bank of another integrator, one side only
     -
   * - ``plate_coupling_ff``
     - worst coupling between the bottom plates of two integrators
     -

At a code, a bank's output side is its bottom plate and its off groups, and its summing side is ``f`` and its on groups. The differential coupling from integrator Y into integrator X is half of C(Yp, Xp) - C(Yn, Xp) - C(Yp, Xn) + C(Yn, Xn), taken between those sides, and a coupling D leaks D/C of Y's signal into X, C being X's bank. The image-rejection budget of the architecture leaves about -49 dB of I/Q leakage, which the resistor strings take, and the wiring is allowed a quarter of it in amplitude (-61 dB, about 0.25 dB of image rejection). Only the part of the couplings that differs between the I and Q paths makes an image. It is at most D/C for the two couplings between the integrators of one stage and at most 2D/C for the four couplings from one stage into the other, so over both stages at most 6D/C adds in amplitude. The smallest bank is 9.01 pF (15 units at code 0, ff_cold, on the schematic array, which lacks the extraction's plate overlap, ``signoff sim signoff/ossiq_caparray.toml array --corner ff_cold --schematic --samples 0``), so D must stay under 9.01 pF × 10^(-61/20) / 6 = 1.3 fF.

Results
-------

The figures below are for the extracted array. ``array_iq`` runs its ten mismatch samples at tt alone, so ss_hot and ff_cold were run separately with ``signoff sim signoff/ossiq_caparray.toml array --corner CORNER``. The load rows run without mismatch at tt, ss_hot and ff_cold, because mismatch moves only the units.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Value
   * - DRC (Magic and KLayout)
     - ``signoff run signoff/ossiq_caparray.toml``
     - clean
   * - LVS
     - same
     - match
   * - area (``ossiq_caparray.area_um2``)
     - same
     - 663,015 um² (0.663 mm²)
   * - ``iq_error_pct``, worst of 10 samples, tt
     - same
     - 0.0238% (limit 0.5%)
   * - ``iq_error_pct``, worst of 10 samples, ss_hot
     - ``signoff sim``, ss_hot
     - 0.0238%
   * - ``iq_error_pct``, worst of 10 samples, ff_cold
     - ``signoff sim``, ff_cold
     - 0.0237%
   * - ``iq_error_pct``, no mismatch, tt
     - ``signoff sim``, tt, ``--samples 0``
     - 0.00015%
   * - bank at code 0, tt
     - same
     - 10.69 pF
   * - bank at code 0, ff_cold
     - ``signoff run signoff/ossiq_caparray.toml`` (``loads``, ff_cold)
     - 9.47 pF
   * - ``a_vss_spread_pct``, ``f_vss_spread_pct``, ``g_vss_spread_pct``, worst corner
     - ``signoff run signoff/ossiq_caparray.toml``
     - 0.091% (ff_cold), 0.37%, 14.7% (``g2``), limit 20%
   * - ``leak_ff``
     - same
     - 0.874 fF (i1 into q2, code 14, limit 1.3 fF)

The ``g2`` groups fill two half rows, so only four of the eight banks can have a ``g2`` track at a shield. Those are the four n banks, 11 fF more than the p banks, and each I bank matches its Q bank.

Wiring loads before and after
-----------------------------

The first drawn array (commit ef0be77) routed every channel with one track order and laid the trunks out by group, ``f`` of all eight banks first. The tables compare it with the present array on the ``loads`` bench of this version at tt, without mismatch. The first cut was run with ``signoff sim signoff/ossiq_caparray.toml loads --corner tt --samples 0`` on its own layout, and the present array in ``signoff run signoff/ossiq_caparray.toml``. Each value is the capacitance to vss with the substrate, in fF, and the part on the vss net alone is in parentheses.

.. list-table::
   :header-rows: 1

   * - Bank
     - ``a``, first cut
     - ``a``, present
     - ``f``, first cut
     - ``f``, present
   * - i1p
     - 822.9 (399.0)
     - 550.2 (180.4)
     - 447.4 (215.3)
     - 393.5 (201.3)
   * - i1n
     - 473.8 (57.9)
     - 550.1 (180.3)
     - 201.1 (19.8)
     - 392.1 (200.5)
   * - q1p
     - 473.8 (57.9)
     - 550.1 (180.3)
     - 200.8 (19.5)
     - 393.2 (200.9)
   * - q1n
     - 473.8 (57.9)
     - 550.1 (180.3)
     - 199.8 (18.4)
     - 392.1 (200.5)
   * - i2p
     - 473.8 (57.9)
     - 550.0 (180.3)
     - 200.6 (19.2)
     - 393.2 (200.9)
   * - i2n
     - 473.8 (57.9)
     - 550.0 (180.3)
     - 200.5 (19.2)
     - 392.1 (200.5)
   * - q2p
     - 474.0 (58.1)
     - 550.1 (180.3)
     - 200.6 (19.2)
     - 393.2 (200.9)
   * - q2n
     - 807.8 (349.7)
     - 550.4 (180.3)
     - 360.1 (178.7)
     - 392.1 (200.5)

.. list-table::
   :header-rows: 1

   * - Figure, same runs
     - First cut
     - Present
   * - ``a_vss_spread_pct``
     - 73.7%
     - 0.072%
   * - ``f_vss_spread_pct``
     - 123.9%
     - 0.37%
   * - ``g_vss_spread_pct``
     - 153.7% (``g8``)
     - 14.7% (``g2``)
   * - ``leak_ff``
     - 125.1 fF (i1 into q2, code 10)
     - 0.874 fF (i1 into q2, code 14)
   * - ``coupling_ff``
     - 265.2 fF (q2n into i1p, code 10)
     - 14.0 fF (i1n into q1p, code 8)
   * - ``plate_coupling_ff``
     - 386.4 fF (``a_i1n`` and ``a_q1p``)
     - 73.9 fF (``a_i1p`` and ``a_i2p``)
   * - ``iq_error_pct``, no mismatch
     - 0.0017%
     - 0.00015%

In the first cut the group trunks of two integrators met wherever one group ended and the next began (``f_q2n`` beside ``g1_i1p``, ``g1_q2n`` beside ``g2_i1p`` and so on), which gave the large couplings between i1 and q2. The present array puts more of each node's load on vss and less on other banks, and less in all. A bottom plate's capacitance to vss and to the other banks together (``a_*_vss_ff`` and ``a_*_banks_ff``) is 1217 to 1219 fF against 1362 to 1380 fF, and that of an ``f`` node 825 to 829 fF against 872 to 903 fF.

The whole filter was run on both arrays without mismatch, with ``signoff sim signoff/ossiq.toml response --corner tt --samples 0`` and the same command for ``loops`` at tt and at ff_cold. ``loops`` sweeps 1.62, 1.8 and 1.98 V at -40 and 85 C. No other block was changed.

.. list-table::
   :header-rows: 1

   * - ``response``, tt
     - First cut
     - Present
   * - tuned code
     - 5
     - 5
   * - ``gain_db``
     - 5.85
     - 5.94
   * - ``irr_db``
     - 30.49
     - 30.70
   * - ``edge_low_err_pct``
     - 1.96
     - 3.17
   * - ``edge_high_err_pct``
     - 2.64
     - 0.78
   * - ``peak_i``, ``peak_q``
     - 2.0015, 2.0036
     - 2.0585, 2.0585

.. list-table::
   :header-rows: 1

   * - ``loops``, corner, temperature, supply
     - tuned code
     - ``pm_diff_deg``, first cut
     - present
     - ``pm_cm_deg``, first cut
     - present
   * - tt, -40 C, 1.62 V
     - 6
     - 51.0
     - 51.4
     - 52.1
     - 53.0
   * - tt, -40 C, 1.8 V
     - 6
     - 53.1
     - 53.7
     - 52.6
     - 53.4
   * - tt, -40 C, 1.98 V
     - 6
     - 54.5
     - 55.1
     - 53.7
     - 54.5
   * - tt, 85 C, 1.62 V
     - 5
     - 50.1
     - 45.8
     - 52.5
     - 51.3
   * - tt, 85 C, 1.8 V
     - 5
     - 44.4
     - 41.9
     - 47.1
     - 43.5
   * - tt, 85 C, 1.98 V
     - 5
     - 51.9
     - 50.9
     - 53.8
     - 53.2
   * - ff_cold, -40 C, 1.62 V
     - 13, present 12
     - 44.8
     - 44.7
     - 45.1
     - 45.8
   * - ff_cold, -40 C, 1.8 V
     - 13
     - 46.3
     - 46.5
     - 45.2
     - 45.8
   * - ff_cold, -40 C, 1.98 V
     - 13
     - 48.1
     - 48.6
     - 46.3
     - 47.0
   * - ff_cold, 85 C, 1.62 V
     - 11
     - 52.0
     - 48.5
     - 51.5
     - 50.9
   * - ff_cold, 85 C, 1.8 V
     - 11
     - 48.5
     - 46.1
     - 48.0
     - 46.8
   * - ff_cold, 85 C, 1.98 V
     - 11
     - 53.9
     - 53.0
     - 50.1
     - 50.0

The I and Q paths now give the same passband within 0.01%, where the first cut set them 0.3% apart at the lower edge. The band at tt is 2.8% narrower (1.032 to 4.031 MHz against 1.017 to 4.103 MHz). The margins gain up to 0.9° at -40 C and lose up to 4.3° at 85 C. The loss lies on xa3 and xa4, the amplifiers of the biquad's first integrator, at code 0, where the differential crossing at tt, 85 C, 1.8 V moved from 141.7 to 161.3 MHz. There ``pm_cm_deg`` falls below 45° (43.5°), and ``pm_diff_deg``, already short on the first cut (44.4°), falls to 41.9°. The margin rows miss 45° inside the supply and temperature range on both arrays, and the amplifiers' compensation is not changed here (Design failures, Margins at 85 C on the balanced array).

Planted faults
--------------

``tests/faults/caparray_track_end.patch`` ends the bottom-plate tracks at the left edge of the last inner column, which leaves the bottom plates of its 15 units open. LVS reports it, and its entry in ``signoff/ossiq_caparray.toml`` names ``lvs``.

``tests/faults/caparray_track_swap.patch`` swaps two group tracks in the left half of row 6, where ``f`` and ``g1`` tracks share a block. The ``f`` tracks of ``i2p`` and ``q2p`` then lie beside the ``g1`` tracks of ``q2n`` and ``i2n``, while every stub and trunk follows the swapped order, so LVS still matches. ``array_leak`` catches it with 6.85 fF at tt.

Neighbouring tracks
-------------------

At a 1 um pitch the extraction gave 670 fF between ``a_i1n`` and ``a_i1p`` and 440 fF between ``f_i1n`` and ``f_i1p``, which cost the biquad amplifiers 8° of differential margin at ff_cold and added about 3 µV of noise at ss_hot. The 2 um pitch brought these to 386 fF and 277 fF, and a vss shield between every two tracks, also tried, moved the coupling onto the outputs as capacitance to vss and cost more common-mode margin than it saved (Design failures, Margins and noise lost on the extracted array).

Opamp layout
============

The six amplifiers are two drawn cells, ``ossiq_opamp`` for stage 1 (1.45 um zero-resistor units, 7.7 um Miller units) and ``ossiq_opamp_bq`` for the four biquad amplifiers (1.2 um and 9.5 um). ``layout/ossiq_opamp.tcl`` draws both in one Magic run (``make layout``) from the kit's transistor and MIM generators, and flattens each before it writes ``build/gds/CELL.gds``. The CMFB and the zero-resistor bias stay schematics.

.. image:: ossiq_opamp.png
   :width: 320

Floorplan
---------

The stage 1 cell is 98.5 by 228.5 um (22,507 um²) and the biquad cell 105.7 by 228.1 um (24,113 um²). The power-down pin ``pd`` added 0.8 um of height, one gate track in each of two rows (Power-down). A column of transistors 46 um wide runs up the middle, and the two Miller banks stand at its sides, the outp bank on the left and the outn bank on the right. From the foot of the column upwards:

.. list-table::
   :header-rows: 1

   * - Rows
     - Devices
     - Well
   * - 2
     - zero-resistor assist pfets, one per Miller unit
     - own n well with its tap ring
   * - 4
     - off-group holds, fixed zero-resistor units, switched zero-resistor units
     - substrate
   * - 3
     - output sinks with ibc's diode in the middle row
     - substrate
   * - 3
     - tail with ibg's diode in the middle row
     - substrate
   * - 4
     - input pair
     - substrate
   * - 1
     - start-up clamps, detector, its power-down hold and the zero-resistor gate pull-downs
     - substrate
   * - 2
     - first-stage loads, then the output drivers with the gate pull-ups and the detector load between them
     - n well with its tap ring

Every row is one or more generated devices on a common diffusion edge. Each row has a tap strip under it, tracks on metal 2 for its source and drain nets below the devices, and tracks for its gate nets above. Metal 1 stubs join each strip and gate contact to its own track, and vertical trunks on metal 3 join the tracks of one net from row to row. A track runs only from its net's trunk over its own stubs, except the supplies, which run the whole width. The p-side nets (firstn, outp and the outp bank's groups) have their trunks left of the axis and the n-side nets the same slots on the right. The pins are labelled on metal 3 at the top edge, and the code lines, which the amplifier does not use, are bare pins there.

Each bank is two columns of 16 MIM units with 1.4 um between rows, which keeps every MIM 1.34 um from the metal 3 of its neighbour (capm.11). The inner column holds the 16 fixed units, and the outer column g8, g4, g2, g1 and one dummy from the foot up. The left bank is the mirror image of the right, with every strap facing outwards. Each group's top plates are joined by a metal 4 bar over their centres. The lines of g4, g2 and g1 run down the gap on the plate side of the outer column, and the straps of every column, the bottom plates on the output, are joined by a bar along them. Every bar drops to a channel of metal 2 tracks under the cell, one per group and one for the output on each side, and from there the trunks rise to the zero resistors, which lie at the foot of the column beside the banks. The dummy unit has both plates on the output.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
     - Reason
   * - input pair
     - four rows of twelve two-finger units, ABBA in the outer rows and BAAB in the inner ones, every unit sharing its drain strip, a dummy at each end of every row
     - the pair's offset and its noise dominate the macro's offset and noise; the common centroid cancels linear gradients in both directions and the dummies give the end units the same neighbours as the rest
   * - first-stage loads
     - one row of 18 units alternating between firstn and firstp, with dummies
     - a gradient along the row reaches both loads alike, and the mirror image of each unit about the axis is a unit of the other side
   * - output sinks
     - three rows of 14 units alternating between outp and outn, ibc's diode in the middle of the middle row
     - the sink ratio sets the second stage's current; the diode lies at the centroid of both sinks
   * - tail
     - three rows of 12 units, ibg's diode in the middle of the middle row
     - the tail is a 72 to 1 copy of ibg's diode, which lies at the centroid of the array
   * - output drivers
     - ten single-finger devices each, mirrored about the axis
     - their gates are the first-stage outputs, so the halves see the same wiring
   * - zero resistors and assists
     - one row of fixed units and one of switched units per side, mirrored about the axis, at the foot of the column beside the banks
     - the top-plate nets stay short, and each group's units see the same neighbours on both sides
   * - Miller banks
     - two columns each, mirror images about the axis
     - the outputs and the top-plate groups of both sides are drawn as mirror images, so their loads match

The pair's rows and the nfet rows share a substrate tap ring of strips under every row and down both sides of the column, and each n well has its own tap ring. The pfet rows of the loads and drivers therefore sit in a ring of their own.

Extraction and merged fingers
-----------------------------

Parasitics are extracted as capacitance only. Magic writes every finger of a drawn transistor as its own instance, 477 kit MOS instances a cell against 52 in the schematic. With the six amplifiers extracted that way a response run at tt took 4 min 10 s of wall time against 49 s (``signoff sim signoff/ossiq.toml response --corner tt --samples 0``, the same figures to five digits), because ngspice's load time grows faster than the number of kit instances. ``make pex`` therefore runs ``signoff extract`` on a copy of ``signoff/ossiq_opamp.toml`` without its ``extracted`` keys and merges the fingers that share model, terminals, width and length into one instance with m=N mult=N (``tools/merge_fingers.py``). Junction areas are averaged, and dummies with every terminal on one net are dropped, as LVS drops them. Every configuration simulates these netlists (``extracted`` in the cell entries). The kit scales each instance's mismatch by its total area, as in the schematic. The capacitances are kept as extracted.

The switched zero-resistor units of stage 1 are 0.725 um in the schematic, and the generator draws them 0.73 um, within LVS's 1%. The extracted netlist carries the drawn width.

The cells' own wiring, summed over every extracted capacitance that touches a pin or node (``build/extracted/CELL.spice``, from ``make pex`` on commit 6020037):

.. list-table::
   :header-rows: 1

   * - Node
     - stage 1 (fF)
     - biquad (fF)
   * - inp, inn
     - 109.5, 117.7
     - 109.5, 117.7
   * - outp, outn
     - 351.3, 352.7
     - 460.9, 462.4
   * - firstn, firstp
     - 169.9, 194.6
     - 169.0, 193.7
   * - toppf, topnf
     - 134.1, 141.9
     - 180.2, 188.0
   * - tail
     - 188.4
     - 188.4

Most of the output's load is the substrate capacitance of the 32 bottom plates. The n side carries 8 to 25 fF more on its first-stage and top-plate nodes, because the source and drain tracks of the pair and the zero resistors lie in the order firstn, firstp, so firstp's track runs beside the full-width vss track. Magic counts the metal 4 over metal 3 overlap inside each Miller unit as it does in the array (Extraction above), 101.7 fF between toppf and outp for the 16 fixed units of stage 1 (146.7 fF in the biquad cell), about 5% of the Miller capacitance that silicon will not have.

The core's estimated wire loads on the amplifier pins are reduced by the part of each route that now lies inside the drawn cells, 0.1 fF/um over the pin trunks (99 um for the inputs, 224 um for the outputs, 137 um for ibg, 161 um for ibc and 204 um for each codeb line in six amplifiers). The virtual grounds go from 30 to 20 fF, the stage 1 and first-integrator outputs from 50 to 28 fF, the filter outputs from 80 to 58 fF, the codeb lines from 150 to 28 fF, and the bias lines to the opamps by 14 fF (ibg) and 16 fF (ibc).

Results
-------

``signoff run signoff/ossiq_opamp.toml`` on the tree of commit 6020037: DRC clean in Magic and KLayout, LVS match for both cells, and the planted fault caught. The amp bench (``benches/amp_pm.sp``) holds the stage 1 amplifier with its own CMFB and zero bias in the stage 1 network and its banks, which the deck includes as schematics, and prints the worse of the differential and common-mode margins at codes 0 and 15. The schematic column is ``signoff sim signoff/ossiq_opamp.toml amp --corner CORNER --schematic`` with the same sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - amp_pm, extracted (deg)
     - where
     - schematic (deg)
   * - tt
     - 49.2
     - -40 C, 1.62 V
     - 50.7
   * - ss_hot
     - 52.5
     - -40 C, 1.62 V
     - 54.1
   * - ff_cold
     - 46.6
     - -40 C, 1.62 V
     - 47.8

The worst point is the differential margin at code 0 in every case. The bench's Q path is held at the common mode and the biquad's input resistors are left off, so it reads 3 to 6° below the loops bench's xa1 in the cold. No bench of this configuration runs the biquad cell, whose margins are the loops bench's (README, Results).

A first cut ran every track over the whole width of the column. Its extraction gave 122 to 134 fF on the inputs and 231 to 268 fF on the first-stage nodes, and amp_pm at ff_cold, -40 C, 1.62 V was 45.3°. Tracks cut back to their own stubs gave 46.6°, and the loops bench's worst differential margin on the macro rose from 48.9° to 50.1° (``signoff sim signoff/ossiq.toml loops --corner ff_cold --samples 0``, -40 C, 1.62 V, before the wire estimates were reduced).

Rows before and after
---------------------

Before is the clean-clone sign-off of commit 52db48e (schematic opamps with the first wire estimates, biquad amplifiers at 1.1 and 1.2 um zero units), and after is ``signoff run signoff/ossiq.toml`` on commit 6020037, which draws the opamps, gives xa5 and xa6 the biquad cell's 1.2 um units and takes the drawn part off the wire estimates. Each cell gives before, then after. Margins are the worst over the supply and temperature sweep, and image rejection and offset the worst of ten samples.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tuned code
     - 5, 5
     - 1, 1
     - 1, 2
     - 13, 13
   * - image rejection (dB)
     - 29.17, 29.42
     - 29.77, 30.07
     - 29.10, 29.36
     - 29.38, 29.63
   * - gain (dB)
     - 5.87, 5.95
     - 5.99, 6.08
     - 5.92, 6.10
     - 5.83, 5.90
   * - lower edge error (%)
     - 0.16, 1.82
     - 2.99, 1.01
     - 3.56, 1.19
     - 3.72, 2.22
   * - upper edge error (%)
     - 1.94, 1.92
     - 2.24, 2.27
     - 3.10, 3.77
     - 0.33, 0.30
   * - offset (mV)
     - 7.74, 5.61
     - 8.11, 5.86
     - 8.32, 6.10
     - 7.54, 5.51
   * - noise (µV)
     -
     - 110.3, 110.1
     -
     -
   * - IM3 (dBc)
     -
     - -57.9, -57.4
     - -55.0, -54.1
     -
   * - power (mW)
     - 9.36, 9.36
     -
     -
     -
   * - differential margin (deg)
     - 55.7, 54.6
     - 57.0, 57.7
     -
     - 50.8, 50.1
   * - common-mode margin (deg)
     - 60.0, 57.2
     - 64.9, 62.7
     -
     - 53.8, 51.6
   * - start-up (µs)
     - 0.05, 0.07
     - 0.06, 0.07
     - 0.11, 0.10
     - 0.05, 0.08
   * - whole macro, image rejection (dB)
     - 29.85, 29.97
     - 30.57, 30.70
     - 29.89, 30.94
     - 30.12, 30.23

The 1.2 um units of xa5 and xa6 alone, on schematic opamps, gave 50.1° and 51.9° at ff_cold, -40 C, 1.62 V, both on xa5 at code 0 (``signoff sim signoff/ossiq.toml loops --corner ff_cold --samples 0`` with the sweep), and moved gain, edges and image rejection by at most 0.3% and 0.01 dB. The rest of the change comes from the drawn cells and the smaller estimates together, which were not run apart. The centre and both edges rose: the lower edge error fell at ss_hot, ss_cold and ff_cold and rose at tt, where the band was already centred, ss_cold now tunes to code 2, and gain and image rejection rose by 0.1 to 0.2 dB and 0.25 to 0.3 dB. The worst differential margin stays on the stage 1 amplifiers and xa5 at code 0 in the cold, and the common-mode margin on xa5. The offset samples cannot be compared one for one, because the extracted cells list their devices in another order than the schematic, and the cause of the lower worst case was not traced.

``tests/faults/opamp_pair_cross.patch`` puts the gates of the first unit of the pair's bottom row on inn while its drain strip stays on firstn. LVS reports it, and its entry in ``signoff/ossiq_opamp.toml`` names ``lvs``.
