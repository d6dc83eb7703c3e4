Design review
=============

The table holds the findings of a review of the plan, held against the design as it is built.
R1 to R17 come from *Design review of the first release*, and S1 to S5 from a second review of *the hoptile architecture*.
T1 to T4 come from the first document's review of the pixel plan, U2 to U7 from its review of the pixel assembly, as the findings there that concern the pixel's circuits and its netlist, and V1 to V10 from its review of the tile's periphery, fill and scan, each with the step of the plan's order of work that will cover it.
L1 comes from a draw of single shapes deleted from the built column amplifier.
P1 comes from a later finding on the extracted pixel's row lines.
S1 and S3 concern the pixel as a whole. Their headroom limits and the place of the level shift are covered by the pixel sizing, and their images by the image bench on the schematic of the 4x4 tile, ahead of the scan bench. S4 and S5 are covered for the column amplifier. The fix of S2 is in the locked rows.

.. list-table::
   :header-rows: 1
   :widths: 6 32 7 32 23

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Sign-off alone needs over 150 core-minutes, so CI on a two-core machine takes about 90 min against the 60 min limit.
     - serious
     - The budget is set on two cores, with 50 min under ``taskset -c 0,1``, 25 min on 8 cores and an allowance per stage. Scan images start from a DC operating point, pixels are clocked at their measured settling time, a fault rebuilds only the cell it touches, and the transient noise run is the shortest that gives the rms within 10 %.
     - CI wall time on 8 cores and under taskset -c 0,1, reported with each landing that adds a bench or fault
   * - R2
     - A pending row such as ``prims:*`` still covers the pair after it passes, so a later LVS break gives SIGNOFF OPEN and CI stays green.
     - serious
     - Pending rows name a configuration, a check and a cell (``prims:lvs:pair_npn*``). Rows of parts that pass are removed.
     - signoff/pending rows are per configuration, check and cell; fault pair_collectors_shorted in signoff/prims.toml (an LVS fault planted on pair_npn, whose rows were removed)
   * - R3
     - A run killed for memory or time, or stopped by a traceback, prints no verdict line. A match on the failing words and a bare ``wait`` both let it pass.
     - serious
     - ``.ci/run`` waits on each run's process id and passes a run only when it exits 0 with SIGNOFF PASS or SIGNOFF OPEN as its last line. ``hop::check`` applies the same rule.
     - tests/verdict.test: verdict-exit0-no-line, verdict-killed, verdict-open, verdict-pass, verdict-fail, verdict-fail-exit0, verdict-partial, verdict-empty-log, verdict-missing-log, verdict-garbled-status
   * - R4
     - The main deck has no HBT spacing rule and neighbouring tie rings may merge (npnG2.f), so a narrowed pair pitch could pass DRC and the fault would catch nothing.
     - serious
     - The fault sets the pitch, or the ntap ring distance, to a stated value below the 1.21 um of npnG2.d and must fail an npnG2.d item of the maximal deck. HBT cells are not flattened and carry only metal over TRANS (SG13G2 Layout Rules, section 6.1).
     - fault hbt_spacing_narrowed in signoff/colamp.toml: the ntap ring round pair_npn with its NWell 1.0 um from the TRANS regions, caught by drc:colamp/npnG2.d.NWell (22 markers, signoff run signoff/colamp.toml on commit 007c441). In the design the NWell stands 2.17 um from TRANS, with the ptap ring between.
   * - R5
     - Each tap from a pixel or the column switch cuts the ground Metal1 under the column line for at least 0.65 um, so a strict shield check fails a clean tile. Nets crossing on Metal1 to Metal3 would also cut a shield.
     - serious
     - Metal2 shields on both sides and Metal3 above are continuous. The Metal1 underlay may open only around a Via1 of the column net, by at most 0.7 um. Crossing nets run on Metal4 or Metal5. As drawn in the pixel (blocks/pixel/pixel.tcl): the line at x = 2.5 um, shields 0.3 um from it on both sides, Metal3 from 1.3 to 3.7 um and Metal1 from 1.7 to 3.3 um over the whole height, the underlay open for 0.66 um round the output amplifier's one Via1 tap, and the seven row lines, ``w`` and ``sw`` crossing on Metal4.
     - ``make check-shield`` (klayout/rules/shield.py, run by CI) on the pixel and on ``tile_4x4``: every column line passes with margins of 0.000 um for the shields (drawn at the stated 0.3 um), 0.150 um for the Metal3 cover and 0.040 um for the underlay's 0.66 um opening; tests/test_shield.py holds each limit just inside and just past (a shield 0.31 um away, an opening of 0.71 um, a cover 0.01 um short), a shield segment left out, an opening without a column Via1, a floating shield and the clean pixel and tile; fault column_shield_lost in signoff/tile.toml (9 um of the west shield left out of the pixel, caught by ``make check-shield`` naming ``col``). ``signoff run signoff/tile.toml``: drc, lvs and pex pass for ``pixel`` and ``tile_4x4``
   * - R6
     - With a diode-connected load from VDD the network gate needs 1.17 V at ss, 85 C, 1.08 V and 100 pA, while the bias follower stops near 0.98 V. The saturation current falls about 100 times and the spread ratio drops far below 0.1.
     - serious
     - The load's gate is driven from a bias below VDD, so that each network gate stays at or below VDD - 0.15 V from 100 pA to 1 uA at every corner. The pixel sizing prints this inequality. The level shift in follower G, first offered as an alternative, is dropped under S3.
     - ``tclsh blocks/pixel/sizing.tcl`` (gate_margin_v at tt, ss and ff, 0.239, 0.211 and 0.274 V; tests/pixel_sizing.test: sizing-design-passes, sizing-gate-break, limits-past-gate_margin_v) and the hres bench, which prints each gate at the 100 pA level against VDD - 0.15 V and fails above it (212 mV of margin at ss, *Retina pixel*; tests/test_pixel_figures.py: test_hres_gate_past_limit_fails, test_hres_gate_just_inside_passes). The lone-pixel and edge images on a 100 pA background: the image bench, rows ``edge_response_image_100p`` and ``surround_smoothing_image_100p`` on the schematic (61.3 to 69.5 mV, 0.493 to 0.501 at tt, ss and ff, *Retina pixel*, section Images)
   * - R7
     - The photoreceptor voltage falls with light, so an output of photoreceptor minus network gives a negative ``scan.edge_mv`` at every corner.
     - serious
     - The pixel output is network minus photoreceptor, and a brighter pixel gives a higher output.
     - the image bench's edge case, which prints both pixels' column voltages beside ``image.edge_mv_100p`` (0.922 against 0.853 V at tt, *Retina pixel*); tests/pixel_sizing.test: hand-bench-edge-sign, an edge of the wrong sign against the bench
   * - R8
     - A ``psc`` painted in Magic gives Cnt.c and Cnt.g2 markers in the kit deck, and the plan drew every ring and tie that way.
     - serious
     - Rings and ties are the kit's ptap1 and ntap1 PCells placed through the helper (ntap1 at least 1 um wide, for NBL.a), or Activ, pSD and Cont drawn as separate layers at the deck's enclosures.
     - signoff run signoff/prims.toml, drc item of pair_npn, which holds both rings
   * - R9
     - ``hop::block colamp`` and ``make`` wrote the same netlist file and ``hop::check`` did not run ``make``, so LVS on a fresh checkout met undefined subcircuits.
     - serious
     - Each command writes only its own cell files. ``make`` writes the merged netlist to ``build/lvs/BLOCK.spice``, which the configuration names, and ``hop::check NAME`` runs ``make NAME`` first.
     - tests/hoptile.test: pair-files-only-own (each command writes only its own three views). tests/session.test types the request's session into one Magic batch session on a fresh copy of the tracked files: session-check-verdict (``hop::check colamp`` returns SIGNOFF PASS or OPEN there), session-merged-netlist (build/lvs/colamp.spice defines pair_npn, mirror_pmos, mirror_nmos and colamp), session-array-not-written (``hop::array`` raises its error and the session goes on)
   * - R10
     - At ss, 85 C and 1.08 V the gain row allows 0.81 uS of output conductance, and 0.36 uS of it does not depend on L. Halving the mirror L fails ``dc_gain`` only if the ss gain is below 42.8 dB (44.6 dB if DIBL dominates).
     - minor
     - None to the design, because a design is not weakened to catch a fault. The fault stays, and if the finished design does not catch it the miss is listed with these figures.
     - fault mirror_l_halved in signoff/colamp.toml, not caught and listed in ``signoff/pending``. In signoff run signoff/colamp.toml on commit 007c441 the design gives 43.97 dB at ss after extraction, 1.17 dB above the 42.8 dB below which the fault would fail the row, and the fault gives 42.99 dB, still above the 40 dB row. ``blocks/colamp/sizing.tcl`` prints the four conductance terms at each corner (g_weak_us, g_length_us, g_base_us, g_early_us), and doubling the length term alone gives 41.8 dB by hand (*Column amplifier*, sections Gain at the slow corner and Faults).
   * - R11
     - A gamma of 2 leaves out the tail and reference noise, which the 4:1 tail mirror multiplies by 16. The estimate rises from 91 uV to 101 to 121 uV rms, still under 150 uV.
     - minor
     - The sizing script uses gamma of 2.5 to 2.9 and shows the tail term.
     - ``blocks/colamp/sizing.tcl`` prints gamma_tail and gamma at each corner (2.76 with the tail term). tests/colamp_hand.test: hand-schematic-tt compares its tt.vn_uv with ``noise.vn_uv`` on the schematic within 30 %.
   * - R12
     - The kit gives each npn13G2 instance a 10 % area sigma whatever its Nx. Four devices a side give 1.83 mV, and the 1 mV stretch target of ``pair_matching`` would need 14.
     - minor
     - None. The row is a stretch row, and the datasheet states that the figure follows the kit's model.
     - to be covered with the pair bench
   * - R13
     - At 0.625 uA per device Vbe is 0.57 V (ss) to 0.65 V (tt) against a validated 0.65 to 0.96 V, and Vce at ss is 0.32 V against 0.4 V.
     - minor
     - The datasheet states it. The offset and noise benches are run once on a variant with two devices a side at 1.25 uA per device.
     - ``make colamp-side2`` (offset, noise and operating point of the variant on its schematic at tt, ss and ff), recorded in *Column amplifier* with the HBT operating points against the validated range
   * - R14
     - ngspice reports a delivering supply as negative ``i(vdd)``, and I_ref drawn from vdd would be counted twice.
     - minor
     - The ``op`` bench feeds I_ref from its own source and prints -i(vdd) plus I_ref.
     - benches/colamp/op.sp feeds I_ref from a source between ground and ``ibias``. tests/colamp_hand.test: hand-schematic-tt compares ``op.idd_ua`` with the sizing script's (1 + ratio) x I_ref within 30 %, and hand-bench-high, hand-bench-low and hand-garbled test the comparison itself.
   * - R15
     - A 1:1 mirror with one device a side has no common-centroid arrangement.
     - minor
     - Under ``-centroid`` each unit is split into two devices of half width. The upper row is the lower one reversed, so each side is point-symmetric about the middle of the array and the two halves of a unit stand in different rows.
     - tests/hoptile.test: mirror-centroid-one-to-one, mirror-centroid-two-to-three, mirror-centroid-three-to-two, mirror-centroid-row-limit; the cells mirror_pmos (1:1) and mirror_nmos (1:4) through drc, lvs and pex in signoff/prims.toml
   * - R16
     - KLayout names a static copy after its PCell (``nmos``), so two sizes of one model overwrite each other in Magic.
     - minor
     - ``pcell.py`` names the static cell after the variant, as it names the GDS file.
     - tests/hoptile.test: device-variants-one-layout; mirror_pmos holds two sizes of sg13_lv_pmos (units of 40 um in four fingers and dummies of one 10 um finger), which pass lvs in signoff/prims.toml
   * - R17
     - The kit's SG13_dev library writes a fixed-name file (``bondpad_code_pre.py``) into the temporary folder while KLayout loads it, and deletes it afterwards. Helper calls that start together, as in ``make -j``, a fault run or a second build on the machine, fail with "library SG13_dev not found".
     - serious
     - ``hop::device::generate_pcell`` runs each helper call (KLayout's Python module, which loads the kit's library as the klayout program does) with ``TMPDIR`` set to a folder of its own under ``build/tmp``, removed afterwards whatever the outcome. The helper writes its GDS and extents file there, and both are moved into ``build/devices`` under a lock file, the extents file first, so a reader never pairs one call's GDS with another call's extents.
     - tests/pcell_parallel.test: pcell-parallel-eight-calls (eight calls at once, two of them for one variant), pcell-parallel-no-leftovers, pcell-private-tmpdir, pcell-private-tmpdir-failed-call, pcell-lock-held, pcell-lock-cannot-make, pcell-install-keeps-first
   * - S1
     - Both binding scan rows sit on a 100 pA background, so the 10:1 edge reaches only 1 nA and bright light is never judged. At ss the network node is near 0.73 V at 100 pA and, at about 90 mV per decade, near 0.37 V at 1 uA. There an nmos-input follower or output amplifier, which needs V_GS plus about 0.12 V for its tail, can cut off.
     - serious
     - The pixel sizing also prints the lower headroom limit. The edge and lone-pixel images are run at the top of the range (100 nA to 1 uA) at each corner against the same limits.
     - the lower limit: ``tclsh blocks/pixel/sizing.tcl`` prints the lowest node for the tails of the bias follower and of the planned follower G and output amplifier, and the margin of the level at 1 uA above it (0.270, 0.186 and 0.344 V at tt, ss and ff; tests/pixel_sizing.test: limits-past-low_margin_v, figures-low-greatest). The images with the bright side at 1 uA: the image bench on a 100 nA background, rows ``edge_response_image_100n`` and ``surround_smoothing_image_100n`` on the schematic (61.7 to 70.9 mV, 0.490 to 0.501 at tt, ss and ff)
   * - S2
     - Offset samples run only at tt. At ss and 85 C the pair alone gives 2.18 mV sigma, and the 0.25 V between the mirror diode node (0.65 V) and the output (0.9 V) adds up to 2.5 mV of systematic offset at 40 dB gain. The spread can reach about 9.2 mV against 9 mV while tt passes.
     - serious
     - Every locked row with samples carries ``corners = ["tt", "ss", "ff"]``, so its 30 samples run at each of the three corners against the same limits. The project's copies of the lock hold it.
     - the locked rows themselves, through ``signoff run``: ``pair_matching``, ``mirror_matching``, ``pair_matching_stretch`` and ``tail_ratio`` in signoff/prims.limits.toml, ``offset_sigma`` and ``offset_spread`` in signoff/colamp.limits.toml. The colamp offset rows run 30 samples at each corner on the schematic through benches/colamp/offset.sp. The pair and mirror benches of prims are not written yet, so those rows stand open in signoff/pending.
   * - S3
     - The output amplifier senses network minus photoreceptor, so a 0.24 V level shift in follower G alone drives its tanh above 0.99 at ss and 85 C in weak inversion. Every pixel then gives nearly full current of one sign.
     - serious
     - The level shift in G alone is removed from the plan. The load's gate bias is lowered, or both inputs of the output amplifier are shifted by the same amount. The edge image is run on the schematic before the pixel is laid out.
     - the photoreceptor's gate bias, VDD - 0.58 V, carries the level shift (blocks/pixel/sizing.tcl, gate_drop; tests/pixel_sizing.test: sizing-bench-sources holds the benches to it). Follower G and the output amplifier have none (blocks/pixel/pixel.spice), and the edge image runs on the schematic before any layout: ``edge_response_image_100p`` and ``_100n``
   * - S4
     - After ``hop::block colamp -tail 10u``, ``hop::check`` runs ``make colamp`` with no options and can judge a default amplifier, or keep the user's files depending on file times. A build with ``-cl 4p`` is also not what the benches load.
     - serious
     - Each block's options are saved with its views in ``build/NAME.options``, written before the views and put in place after them, and ``make`` builds from them. A block's defaults are the design that its benches judge (``-tail 5u -cl 1p`` for colamp), and ``hop::check`` raises an error naming each option that differs, before it builds or runs anything. A ``-tail`` other than 5u draws a tail cell of its own name, so the primitive ``mirror_nmos`` is never redrawn at another ratio.
     - tests/block.test: check-cl-above, check-cl-below, check-tail-above, check-tail-below, check-both-differ (refused, make and signoff never called), block-cl-saved, block-rebuild-saved, block-tail-own-cell, block-tail-design-cell-kept. tests/session.test: session-check-refuses-load and session-check-refusal-writes-nothing (after ``hop::block colamp -cl 4p`` on the fresh copy), session-make-settled (``make -q colamp`` after ``hop::check``)
   * - S5
     - The crossings run only the ``op`` bench, which a collapsed tail passes. A tail falling from 5 uA to 1 uA at ss, -40 C and 1.08 V gives 2.25 uA of supply current, while G_m near 25 uS puts the crossover at 4 MHz against 5 MHz.
     - serious
     - At each crossing, colamp's ``op`` and ``loop`` benches and one nominal ``offset`` point are run against the existing limits. Other blocks run the benches of their binding rows.
     - ``make colamp-crossings`` (benches/colamp/crossings.toml): op, loop and one nominal offset point after extraction at ss, -40 C, 1.08 V; ff, 85 C, 1.08 V; tt with slow and with fast passives and bipolars; and sf and fs, all met, recorded in *Column amplifier*. The tail drain is 0.149 V at ss and -40 C. The other blocks' crossings stand in signoff/pending as ``unbuilt:crossings``
   * - T1
     - The ``dantenna`` card leaks 225 pA at 0.5 V and 85 C whatever its size, more than the 100 pA at the dim end of the range, so the 100 pA background at ss is really 325 pA and the log error reaches 8 to 10 %.
     - serious
     - The photodiode is the kit's ``dpantenna`` with its p+ anode on ``vss`` and its NWell cathode as the sense node. The benches add the well's capacitance and set ``gmin`` below 1e-12 S. As drawn, the diode is the kit's PCell of 10 um by 10 um placed through the helper, its Metal1 grown 0.05 um (M1.c1), its well extended to an ntap1 that joins the load's source, and the well grown by 1 um carries the fill blocks. The well's junction to the substrate, which no card models, is 29.85 fF from the drawn area and perimeter at the ``ddnwpsub`` card's values.
     - ``make pixel-diodes`` (benches/pixel/diodes.sp): dantenna 224 pA at ss and 85 C at 10 um by 10 um and at 1 um by 1 um, dpantenna 0.021 pA (*Retina pixel*). ``signoff run signoff/tile.toml``: drc, lvs (the diode extracted as ``dpantenna w=10u l=10u``) and pex pass for ``photoreceptor``, and photoreceptor_log after extraction is 0.240, 0.303 and 0.210 % at tt, ss and ff. tests/test_well_cap.py holds the photo bench's well capacitance to the drawn well
   * - T2
     - Two plain sg13_lv_nmos pass devices in series give I(500 mV)/I(250 mV) of 1.34 at L 1 um and 1.13 to 1.14 even at 16 um, against 1.15.
     - serious
     - Each pass device is a stacked pair on one gate, W 4 um, L 1 um at the node and W 16 um, L 1 um towards the connection (U7).
     - the hres bench (hres_saturation on the schematic: 1.041, 1.043 and 1.037 at tt, ss and ff, both polarities at the 100 pA and 1 uA levels; 1.036 to 1.047 over 30 mismatch samples at each corner, *Retina pixel*). After extraction (``signoff run signoff/tile.toml``, the cell drawn by ``hop::rows``): 1.041, 1.043 and 1.036
   * - T3
     - An nmos at zero gate voltage carries 0.6 nA at ss and 8.6 nA at ff and 85 C, so a deselected pixel's output amplifier on a 10 nA tail still drives the column.
     - serious
     - The output amplifier's bias stays on. A pmos series switch on ``selb`` joins its output to the column, and a pmos hold switch on ``sel`` holds the output at ``vref`` while the row is deselected, both driven rail to rail by ``rowdrv``, two inverters from the row bit that abut the row at its west edge. The hold switch was chosen over a series switch alone by a reselection transient (*Retina pixel*, section Row switches).
     - the image bench's lit-row images, rows ``edge_response_deselected`` at tt, ss and ff and ``edge_response_deselected_hot`` at ff and 85 C on the schematic (at most 0.0168 mV against 1 mV); tests/test_image_figures.py: test_deselect_largest_column, test_selected_switch_balance; row ``rowdrv_edge`` holds the driver's slowest edge into a row's four switch gates and the extracted row wire to 50 ns (13.2 ns at ss after extraction, *Row driver*), and tests/test_rowdrv.py holds the bench to the hand figures at tt
   * - T4
     - A bias follower out of range at the 500 mV point lowers the current there, so the ratio can pass at ss on a cell that fails at tt.
     - minor
     - The hres bench prints both Q_d currents at every point and fails when either moves more than 5 % from its value at 0 V, and the sizing shows a window of at least 0.5 V at ss. Q_d's current is set by a sink in this cell, so the bench also fails when a pass device's drive, Q_d's current per unit times exp((x - node)/U_T), moves more than 5 %.
     - benches/pixel/hres_figures.py in the hres bench (largest Q_d shift 2.51 %, largest drive shift 2.68 %, at ss); tests/test_pixel_figures.py: test_hres_qd_shift at 4.9 and 5.1 % both ways for each cell, test_hres_drive_shift at the same; ``tclsh blocks/pixel/sizing.tcl`` window_v 0.724 V at ss (tests/pixel_sizing.test: sizing-window-ss, limits-past-window_v)
   * - U2
     - A TopMetal2 light shield alone is 85 % of the tile against the 70 % of TM2.d, and slotting it opens silicon to light; slots lined up over abutted pixels make a line that TM2.bR wants 5 um wide.
     - serious
     - TopMetal2 slotted, with slots 3.5 um wide and 45 um long, 4.9 um of metal between them and 10 um between abutted slots' ends, over TopMetal1 strips 1 um past each slot at the sides and top and 3 um at the bottom, both on ``vss`` and open over the photodiode.
     - the kit's density deck on the pixel of commit 986182c: TopMetal2 67.9 %, TopMetal1 52.6 % (*Retina pixel*, section Light shield, run once outside CI); ``signoff run signoff/tile.toml`` drc passes for ``pixel``, and ``make check-rules`` finds TM2.bR not triggered. The tile's drc item with ``density = true`` comes with the filled tile
   * - U3
     - A vdd rail on Metal1 crosses every column line and cuts its underlay, and a cell with vdd at one edge and vss at the other shorts two rows' rails unless rows are mirrored, which removes the diagonals.
     - serious
     - Both horizontal edge rails are ``vss`` on Metal1, 0.5 um inside the cell, and join the column's underlay. ``vdd`` is a Metal5 strap from edge to edge at x = 60 to 62 um, joined to the cells by a Metal4 line. The pixel is never mirrored.
     - tests/test_pixel_layout.py: test_vss_rails_on_both_edges, test_crossing_lines_reach_both_edges (the ``vdd`` strap, the column and the row lines), test_partners_line_up; the tile's connection-count test. In the tile the ``vdd`` straps join the rows and a full-width Metal4 ``vdd`` line at y = 88 um joins the columns, and ``hop::array`` refuses a shared net that does not reach across the cell both ways (tests/array_layout.test: array-layout-shared-one-way). ``tile_4x4`` passes lvs with one ``vdd`` and one ``vss`` and ``make check-shield`` on the clean tile
   * - U4
     - A feed-through drawn as two ports is two nets in SPICE. With every diagonal open the spreads (0.433 east, 0.293 north-east) and the edge still lie inside their limits, so the images and a hand check that only catches a factor of 2 would pass a network without diagonals.
     - serious
     - The feed-through is one port ``ft``. ``hop::array::netlist`` joins a cell's ``ne``, its north neighbour's ``ft`` and its north-east neighbour's ``sw`` into one net, and the tile's netlist is written by it.
     - tests/test_tile_netlist.py: test_connections_at_nodes (six connections at each interior node), test_interior_connections (9 diagonals), test_split_feed_through (a two-port feed-through is caught); tests/pixel_sizing.test: hand-bench-no-diagonal (0.293 at the north-east neighbour is caught against the bench's 0.487). The drawn pixel's ``ft`` is labelled at the bottom and the right edge as one port and passes the pixel's lvs item (``signoff run signoff/tile.toml``); tests/test_pixel_layout.py holds ``ne`` and ``ft`` at x = 91 um and ``ft`` and ``sw`` at y = 84 um. ``tile_4x4``, drawn by ``hop::array`` from the pixel's edge labels, matches its netlist in lvs with 1,440 devices and 34 ports (``signoff run signoff/tile.toml``); tests/array_layout.test refuses a cell whose ``e`` and ``w`` (or ``n`` and ``s``) do not line up
   * - U5
     - With the load's gate held and its source as the sense node the photoreceptor moves U_T ln 10 a decade, not n U_T ln 10; a sizing script with n is 25 to 30 % high.
     - minor
     - The sizing script uses U_T ln 10 for this load.
     - tests/pixel_sizing.test: hand-bench-tt (59.56 mV hand, 62.58 mV bench at tt, 10 % tolerance) and hand-bench-n-slope (72.07 mV, n = 1.21, is caught)
   * - U6
     - ``-share vdd,gnd`` names a net that the cell does not have, so ``hop::array`` either refuses the request's line or leaves 16 ground nets in the tile netlist.
     - minor
     - ``-share`` takes ``gnd`` as the cell's ground port ``vss``.
     - tests/array.test: array-gnd-is-vss, array-gnd-port, array-gnd-without-vss; blocks/pixel/tile.tcl writes the tile with ``-share vdd,gnd``, which has one ``vss``. tests/session.test: session-array (the request's own line builds ``tile_4x4``) and session-array-netlist (its netlist is the committed one); ``tile_4x4`` passes lvs with one ``vss``
   * - U7
     - A cascode from a second diode puts its gate at least 4 U_T/kappa above the pass gate, which shrinks the 0.48 V window of T4 to about 0.32 V.
     - minor
     - The pass device is a stacked pair on one gate with the wider device at the connection, which costs no headroom.
     - blocks/pixel/hres.spice (xpass_*_a and xpass_*_b on vg); ``tclsh blocks/pixel/sizing.tcl`` gate and sweep margins at tt, ss and ff, the hres bench's Q_d and drive checks
   * - L1
     - One shape of Metal1 to Metal3, Via1, Via2 or Cont deleted at random from colamp's top cell (ten seeds, nine distinct copies) passed ``signoff run signoff/colamp.toml --only drc,lvs`` three times. Two of those break the drawn design with every net the same: the only Via1 of one of the two stacks that tie the pair's ptap ring to ``vss``, and the Via2 at the foot of one of the two emitter feeds. Extraction and the benches see nothing either.
     - serious
     - The block declares its axis, its departures and its equal routes through ``hop::symmetry``, and ``make check-symmetry`` (klayout/rules/symmetry.py) measures every shape of the top cell on Cont, Metal1 to Metal5 and Via1 to Via4 and every instance against its mirror image, and the two sides of each equal route for length, area and cuts per layer. CI runs it.
     - tests/test_symmetry.py: test_deleted_shape_fails (ptap_strap_cut, emitter_feed_cut, ptap_pad_cut), test_strap_moved_one_step_fails, test_instance_moved_one_step_fails, test_declared_departure_removed_fails, test_extra_via_on_one_leg_fails, test_leg_one_step_unequal_fails (longer and wider, each side); ``make check-symmetry`` passes colamp on commit ebcde7d (*Column amplifier*, section Mirrored wiring)
   * - V1
     - A net that only capacitors touch leaves ngspice without a true operating point, and it goes on from a pseudo-transient one with exit status 0. The filled tile has thousands of such nets.
     - serious
     - ``signoff/tile.toml`` sets rshunt = 1e15 Ohm, which gives the extracted feed-through at the tile's corner an operating point. A check that fails a run whose log holds a transient operating point or a singular matrix comes with the filled tile.
     - step 12 (the finished tile); until then the image bench's run logs on the extracted tile hold neither
   * - V2
     - Selecting a column pulls it by ``colamp``'s base current times its load, 22 mV at ss, and a settling time measured against the end of the dwell sees a read 1.05 mV off as settled.
     - serious
     - The scan bench measures settling against each read's own DC point with ``colamp`` attached, and fails a read more than 1 mV from it.
     - step 13 (the scan bench), with the column loads of step 11. The tile's column is 197 fF as extracted (*Retina pixel*, section Tile layout)
   * - V3
     - At ss, -40 C and 1.08 V the node window is 0.44 V against the 0.5 V that the hres bench sweeps, whatever ``vb`` is.
     - serious
     - ``tilebias`` gives ``vb`` from a replica of the load held at 13/27 VDD. The finding holds, and it is larger than counted: the bench's sweep needs both ends at once, and the sizing script's margins at that crossing are -0.147 V at the low end and -0.171 V at the high end. A swept ``vb`` (``make pixel-vb-windows``) passes the bench at no bias there, nor at ff, 85 C and 1.08 V (least worse shift 6.97 %), which the review took to be mendable by ``tilebias``. The windows follow the load's threshold, so ``tilebias`` also fails the bench at ss, -40 C, 1.32 V and at tt, 85 C, 1.08 V, which the fixed bias of VDD - 0.58 V met. Three attempts on the cell at the cold crossing (a wider follower input pair, wider Q_d and pass units, both) and four at the hot one are recorded in *The hres cell at the corner crossings*. None mends the cold crossing. A second gain stage onto ``vg`` passes the hot one on the schematic but needs 4.2 um more height than the pixel's floorplan leaves, so it is not drawn (*Retina pixel*, section Corner crossings).
     - listed in signoff/pending as ``unbuilt:crossings`` with the figures; make pixel-crossings and make pixel-vb-windows on commits 30b06b2 and 83b8b3d
   * - V4
     - The scan costs 5.3 minutes a corner on the schematic at a 5 ns step, and the tile's allowance had no measured basis.
     - serious
     - One scan corner is timed on the filled extraction before the bench's share of the tile's allowance is set; build and tests run with two jobs on two cores.
     - steps 12 and 13. The image bench on the extracted tile is timed in *Retina pixel* (section Images)
   * - V5
     - At each image's DC point the scanner selects nothing, and a missing scanner library leaves every bridge low while ngspice exits 0.
     - serious
     - The bench clocks a reset before the first read, checks one row and one column selected at every read, and fails on "d_cosim failed to load".
     - step 13 (the scanner and the scan bench); listed in signoff/pending as ``unbuilt:tile:scanner``
   * - V6
     - The scan bench showed no HRes saturation.
     - minor
     - The scan bench prints the current across the 1000:1 edge over the hres bench's saturation current.
     - step 13
   * - V7
     - The column's time constant is near 1.0 us at tt with the planned 0.3 pF, not 0.7 us.
     - minor
     - The plan is corrected. The drawn tile's column is 197 fF, which with 2.19 MOhm gives 0.43 us before ``colsel`` and ``colamp`` add their own.
     - tests/test_column_capacitance.py (the extracted column against a hand figure); the column's full load comes with step 11
   * - V8
     - Near 0.97 V at ss ``colamp``'s mirror has 0.11 V across it and the gain falls to about 24 dB.
     - minor
     - The scan bench prints ``colamp``'s output minus its input at each read, and the datasheet gives the column's usable range.
     - step 13
   * - V9
     - The 676 um rhigh must be bent, Magic writes it without EXTBlock and nSD, and its body is not compared in LVS.
     - minor
     - ``colsel`` draws the load as the kit's PCell with 7 bends, each segment 83.45 um, and ps 0.7 um, because the PCell leaves 0.04 um between the heads' pSD and EXTBlock and the bends' at an odd b with ps 0.4 um (pSD.b, EXTB.b), besides the even-b trap. ``signoff`` extracts it with the PCell's own parameters. The extracted load is held to the hand figure from the kit's sheet resistance, temperature coefficients and end resistances within 5 % at each corner.
     - row ``colsel_load_error`` (at most 0.0022 % after extraction at tt, ss and ff, *Column readout cell*); tests/test_colsel_figures.py: loads 5.01 % and 4.99 % off in both directions
   * - V10
     - The filled tile's extraction and LVS time are unknown.
     - minor
     - They are timed when the fill is first made. The unfilled ``tile_4x4`` took 11 s in lvs and 18 s in ``signoff extract`` on this machine.
     - step 12
   * - P1
     - A row select kicks each pixel's ``photo`` node through ``sel`` and ``selb``. A dim pixel recovers slowly, so the row's first read fails scan_settling.
     - minor
     - None yet; *Retina pixel* states it.
     - step 13


Own rule scripts against the kit's deck
---------------------------------------

The kit's deck approximates LU.b. It grows the tied ptap 40 times by 0.5 um octagons and flags only an N+ area that touches none of the grown ptap, so an N+ strip whose near end lies within reach passes whatever the distance of its far end. ``klayout/rules/latchup.py`` measures the farthest point of every N+ area instead. ``make rules-kit-deck`` runs the kit's deck through ``signoff run --only drc`` on layouts from the test generators of both scripts, and the scripts on the same layouts. Its results on commit bbcd5ae:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Test layout
     - Kit's deck
     - Own script
   * - ``far_19p9``: N+ strip, far end 19.9 um from the tie
     - no violation
     - 19.900 um, pass
   * - ``far_20p1``: far end 20.1 um
     - no violation
     - 20.100 um, fail
   * - ``long_strip``: near end 2 um, far end 25 um
     - no violation
     - 25.000 um, fail
   * - ``m1e_0p225`` and ``m1e_0p215``: Metal1 0.225 and 0.215 um beside a 0.5 um line over 2 um
     - M1.e on the second only
     - margins +0.005 and -0.005 um
   * - ``m1e_notch_0p215``: the same space as a notch between two wide arms of one polygon
     - no violation
     - margin -0.005 um, fail
   * - ``m1e_run_1p000`` and ``m1e_run_1p005``: 0.2 um over a run of 1.0 and 1.005 um
     - M1.e on the second only
     - not triggered, and margin -0.020 um
   * - ``m3e_0p245`` and ``m3e_0p235``: Metal3
     - M3.e on the second only
     - margins +0.005 and -0.005 um
   * - ``m2f_0p605`` and ``m2f_0p595``: Metal2 beside a 12 um line over 12 um
     - M2.f on the second only
     - margins +0.005 and -0.005 um
   * - ``m1f_run_10p000`` and ``m1f_run_10p005``: Metal1 0.5 um beside a 12 um line
     - M1.f on the second only
     - M1.f not triggered (M1.e margin +0.280 um), and M1.f margin -0.100 um
   * - ``tm2_5p005`` and ``tm2_4p995``: TopMetal2 beside a 6 um line over 51 um
     - TM2.bR on the second only
     - margins +0.005 and -0.005 um

The two disagree in two ways, and the own script is the stricter in both. The deck passes the two strips whose far ends lie beyond 20 um, as described above. It also passes a notch inside one polygon. The deck's M1.e statement, run alone in KLayout 0.30.8 in flat and deep mode, reports nothing for it, where a plain space check does. On the built cells both scripts pass, with the figures in *Primitives of the column amplifier* and *Column amplifier*, so no layout had to be mended.
