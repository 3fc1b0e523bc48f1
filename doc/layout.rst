Capacitor array layout
======================

The eight capacitor banks of the biquad (int1 and int2, I and Q, both sides) are drawn as one common-centroid array, ``ossiq_caparray``. It is an 18 by 18 grid of ``sky130_fd_pr__cap_mim_m3_1`` units of 18.315 um square, drawn by the kit's device generator in Magic. The inner 16 by 16 sites hold the banks and 16 spare dummies, and the outer ring holds 68 dummies. The placement comes from ``tools/caparray_gen.py``, which also writes the netlist ``spice/ossiq_caparray.spice``, so the layout and the schematic share one source.

.. image:: ossiq_caparray.png
   :width: 320

Building
--------

``make layout`` writes the site table ``build/layout/ossiq_caparray.sites`` with ``tools/caparray_gen.py --sites`` and runs ``layout/ossiq_caparray.tcl`` in Magic in batch mode, which writes ``build/gds/ossiq_caparray.gds``. ``make plots`` draws ``doc/ossiq_caparray.png`` from that GDS with KLayout. The layout script stops if the generated unit is not 20.18 by 18.72 um, because the stub and strap offsets follow the generator's drawing.

Floorplan
---------

The array is 566.7 by 1112.5 um (0.63 mm²). Units are placed at a pitch of 21.5 um across and 59.52 um down. The horizontal spacing is set by two MIM rules: 1.2 um from a bottom plate to other metal 3 (capm.2b) and 1.34 um from a MIM to unrelated metal 3 (capm.11). The vertical pitch leaves a routing channel of 19 tracks under every row. The trunks lie at both sides of the grid, and the bars that join them lie below it.

Unit and plates
---------------

The kit's first MIM terminal is the top plate (the MIM contact and its metal 4), and the second is the bottom plate (metal 3). The netlist writes each unit as ``xc_rRR_cCC GROUP_BANK a_BANK``, so the bank's group node (``f``, ``g1``, ``g2``, ``g4`` or ``g8``) is drawn on the top plate and ``a_BANK`` on the bottom plate. The bottom plate's substrate capacitance therefore loads the amplifier output, and the top plate faces the switches and the virtual ground. The bottom plate is reached through the generator's via 3 strap on the right of each unit.

Dummies
-------

Every dummy has its top plate joined to its strap, so both plates are on ``vss``. Dummies that are next to each other in a row are joined on metal 4. The two ring columns carry ``vss`` across every channel on metal 4 and tie the three shields of each channel.

Routing
-------

The channel under row ``r`` holds, from the top:

1. a ``vss`` shield,
2. eight group tracks of row ``r``, one per bank in bank order,
3. a ``vss`` shield,
4. eight bottom-plate tracks of row ``r + 1``, one per bank,
5. a ``vss`` shield.

Tracks are metal 3, 0.5 um wide at a 2 um pitch, and the trunks and bars use the same pitch. Each unit drops a metal 4 stub from its top plate through the whole group block, and another from its strap up through the whole bottom-plate block of the channel above. Each stub has one via 3, on its own bank's track. The group tracks are split at the middle of the array, so the left half of a row runs to the left trunks and the right half to the right trunks. Bottom-plate tracks run the full width to the left trunks.

Each group net has one metal 4 trunk at each side, and a metal 3 bar below the array joins the two. The eight bottom-plate trunks lie outside the left group trunks, behind the ``vss`` trunk. Ports are labelled on metal 4 at the lower ends of the left trunks.

Every stub crosses its whole block, every track runs the full width or half width, and every trunk and bar has the same length, whatever bank it serves. An I bank and the Q bank in the same place therefore have wires of the same shapes and lengths, and only their positions differ. The outer shields keep the plate edges of a row away from the tracks of the banks in that row. In a first cut without them, ``a_i1p`` had 16 fF more to ``f_i1p`` than any other bank to its own ``f``, and ``iq_error_pct`` was 0.15% with no mismatch.

Extraction
----------

Parasitics are extracted as capacitance only. Magic's rules for sky130A count the metal 4 over metal 3 overlap inside every unit, about 30 fF a unit, although the MIM top plate lies between those layers. The extracted array is therefore 4.5% larger than the schematic (10.69 pF against 10.23 pF for 15 units at tt). The same amount is added to every unit, so it moves the tuned code and not the I/Q match.

Results
-------

The figures below are for the extracted array. ``iq_error_pct`` is the worst relative difference between an I bank and the Q bank in the same place over all 16 codes, from ``benches/array_iq.sp``. The row ``array_iq`` runs its ten mismatch samples at tt alone, so ss_hot and ff_cold were run separately with ``signoff sim signoff/ossiq_caparray.toml array --corner CORNER``.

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
   * - ``iq_error_pct``, worst of 10 samples, tt
     - same
     - 0.0239% (limit 0.5%)
   * - ``iq_error_pct``, worst of 10 samples, ss_hot
     - ``signoff sim``, ss_hot
     - 0.0239%
   * - ``iq_error_pct``, worst of 10 samples, ff_cold
     - ``signoff sim``, ff_cold
     - 0.0237%
   * - ``iq_error_pct``, no mismatch, tt
     - ``signoff sim``, tt, ``--samples 0``
     - 0.0036%
   * - bank at code 0, tt
     - same
     - 10.69 pF
   * - bank at code 0, ff_cold
     - ``signoff sim``, ff_cold
     - 9.47 pF
   * - area
     - ``signoff run signoff/ossiq_caparray.toml``
     - 359,230 um²

``signoff sim signoff/ossiq.toml response --corner tt --samples 0`` with the extracted array in the core tuned to code 6 and gave an image rejection of 31.79 dB, a gain of 5.82 dB, and edge errors of 1.66% (lower) and 2.69% (upper). The other corners and the mismatch samples of the core rows were not run on the extracted array.

Planted fault
-------------

``tests/faults/caparray_track_end.patch`` ends the bottom-plate tracks at the left edge of the last inner column, which leaves the bottom plates of that column open. The open units belong to different codes in an I bank and its Q bank (``q1p`` loses a ``g4`` unit that ``i1p`` keeps), so ``array_iq`` fails. The fault is listed in ``signoff/ossiq_caparray.toml`` and is caught in the ``faults`` check of the same run.

Neighbouring tracks belong to different banks and run side by side through all 17 channels. At a 1 um pitch the extraction gave 670 fF between ``a_i1n`` and ``a_i1p`` and 440 fF between ``f_i1n`` and ``f_i1p``, which cost the biquad amplifiers 8° of differential margin at ff_cold and added about 3 µV of noise at ss_hot. The 2 um pitch brings these to 386 fF and 277 fF, and a vss shield between every two tracks, also tried, moved the coupling onto the outputs as capacitance to vss and cost more common-mode margin than it saved (``doc/failures.rst``).
