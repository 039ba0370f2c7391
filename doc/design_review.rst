Design review
=============

The table holds the fourteen faults found in the plan, R1 to R14, each restated in our terms with the case that fails, its severity, the fix and the test or run that covers it. Where the part is not built yet, the last column says so and names the row in ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Trimming only the reference Ra moves the degeneration ratio a = G Rdeg/2 with the RC corner. At ss_hot the tail current must rise 2.5 to 4 times, and at ff_cold the filter's HD3 falls to -36 to -41 dBc.
     - Blocks supply_current and hd3
     - Rdeg is tapped like Ra and follows the same TRIM code. The pair is sized with a at or below 0.5.
     - The tap structure is built. ``res_trim`` is one string of identical rppd units with eight taps, so Ra and every Rdeg can be cut from the same unit and follow the same code. ``each_tap_sits_after_its_units`` in ``tests/res_array.rs`` walks the netlist from A to every tap, LVS in signoff holds the drawn taps to it, and ``reported_tap_resistance_matches_ngspice`` holds the reported tap resistances to an ngspice run at tt. The supply and hd3 rows stay open as ``piploom:spec:supply_current`` and ``piploom:spec:hd3`` until the filter is built.
   * - R2
     - Only the ac bench searched the trim, so supply, noise and hd3 would have measured an untrimmed part.
     - Hides a miss
     - One shared ``benches/trim.inc`` in the ac, hd3, noise and supply benches, each printing trim_code.
     - Not built yet. The benches come with the filter.
   * - R3
     - ``reset`` in ngspice returns to the corner's ``.temp`` and undoes ``alter``, so a trim search could run at the wrong temperature and lose its code.
     - Weakens f3db, or a false miss
     - Each search step runs ``alterparam``, ``reset``, ``option temp=27`` and the analysis. The chosen code is set with ``alterparam`` before a last ``reset``.
     - Not built yet. The bench test that prints the temperature and an rppd current comes with ``benches/trim.inc``.
   * - R4
     - Three bits cannot span 0.78 to 1.28 in steps of 7 %.
     - Number clash
     - The code spans 0.80 to 1.25 in steps of 6.6 %.
     - ``res_trim_spans_0_80_to_1_25_in_steps_of_6_6_percent`` in ``tests/res_array.rs`` holds the eight tap ratios of ``res_trim`` to 0.80 to 1.25 within 1 % and each step to 6.6 % within 1 %, with cases just past each limit. The same test in the sizing code comes with the sizing code.
   * - R5
     - An area-only Cox holds 21 % of Magic's capacitance at 5 um width, so a spiral's own extracted netlist fails the half-capacitance rule.
     - Breaks CI for 12 spirals
     - Cox carries the fringe term of the process specification.
     - Cox in ``src/inductor/lumped.rs`` carries an area and a fringe term, held to hand values in ``cox_matches_the_hand_calculation`` and ``cox_is_near_magic_and_far_from_area_only`` in ``tests/inductor_lumped.rs``. The process specification gives no TopMetal2 to substrate capacitance, so both terms are derived (``doc/inductor_network.md``). The signoff pex of every spiral passes with the lumped network as its own extraction. On the drawn ``spiral_g03`` Magic finds 16.85 fF, and Cox is 4.64 times that, because neighbouring turns shield the fringe that Cox counts in full (``lumped_cox_against_magic`` in ``tests/spiral.rs``).
   * - R6
     - ``diff_pair`` had one source rail. In ABBA every A to B boundary then shares a diffusion, so split sources merge and Rdeg is shorted.
     - Breaks the flow at ota_fd
     - ``sources = "split"`` breaks the Activ at every A to B boundary and gives each side its own Metal2 source rail.
     - LVS of ``pair_common_centroid`` (split sources) in ``signoff run signoff/piploom.toml``, and the netlister tests ``split_sources_keep_two_source_nets`` and ``common_sources_share_one_net`` in ``tests/cells.rs``.
   * - R7
     - The kit's TM2.bR skips TopMetal2 under IND, and its wide-spacing rules flag only a wide line facing a narrow one.
     - Breaks CI, or a check that judges nothing
     - Our rule script judges wide lines against every neighbour, exempts TopMetal2 under IND and says so, and fails when it judges nothing where wide shapes exist.
     - ``tests/rules_test.py`` (in ``make check``) runs ``scripts/rules.py`` on committed test shapes with expected verdicts: ``m2_wide_plates`` (two 12 um Metal2 plates 0.40 um apart, which must fail), ``tm2_3um_ind`` and ``tm2_3um`` (a TopMetal2 pair at 3 um with and without IND), and each spacing rule just under and at its value. ``make rules`` runs the script on every cell.
   * - R8
     - No test caught Ls written without mu0, because LVS compares two files that both carry the wrong Ls.
     - A planted fault goes uncaught
     - A test reads Ls from the written subcircuit, runs an ngspice ``.ac`` at 10 MHz and holds Im(Z)/w to the Greenhouse value within 2 %.
     - ``ls_reads_back_from_the_written_subcircuit`` in ``tests/inductor_readback.rs`` writes the subcircuit of Table 1 geometry 3 with the Greenhouse Ls, runs an ngspice ``.ac`` at 10 MHz and holds Im(Z)/w to it within 2 %. It is the command of the ``ls_without_mu0`` fault, which signoff's faults check catches.
   * - R9
     - CI did not fit 60 minutes on 2 cores.
     - Breaks CI on a 2-core machine
     - CI is budgeted at 100 core-minutes, and each landing reports the wall and CPU time of ``.ci/run``.
     - The closing note of each landing gives the time of ``.ci/run`` from ``/usr/bin/time -v``.
   * - R10
     - A 40-sample 3 sigma offset with a true output sigma of 2.7 mV reads above 10 mV in about 5 % of draws per corner.
     - Blocks offset
     - The output sigma is budgeted at 2.4 mV at every corner, with an input pair of about 16u by 1u a side.
     - ``pair_common_centroid`` is drawn at that size (8 fingers of 2 um by 1 um a side) and passes drc, lvs, pex and lef. Its gate area is held to the hand value in ``gate_area_of_the_input_pair_is_sixteen_by_one_a_side``. The offset row stays open as ``piploom:spec:offset`` until the filter is built.
   * - R11
     - Half W on one G1 input device moves the filter's HD3 by under 1 dB while HD2 and offset move a lot.
     - A planted fault is not caught by hd3
     - The plan no longer claims that hd3 catches it.
     - Not built yet. The ``half_w_pair_hd3`` fault comes with the filter.
   * - R12
     - With the input pair at 16 um by 1 um a side (the size of R10), a = 0.5 and G trimmed to about 292 uS at ss and 125 C, each side needs 103 uA. The four transconductors and the replica then draw about 1.03 mA in their tails alone. The replica's low-gate source sits at 0.120 V, under the 137 mV that a tail needs in saturation at 398 K, so the replica stops matching the transconductors at that corner. A pair of 64 um by 1 um a side needs 51 uA a side, with its source at 0.30 V. A bare-device check with the source grounded and 0.5 V across the device, without body effect or compression, gave 74 uA a side for 16 um by 1 um and 37 uA for 64 um by 1 um at gm = 584 uS, ss and 125 C. The fault holds with either figure.
     - Breaks supply_current at ss_hot and ff_hot_slow_rc
     - The offset budget keeps at least 16 um2 of gate a side, at a W/L near 64. The sizing code holds the supply budget at the hot slow-RC corners with the real W/L and checks that every tail is in saturation there.
     - ``src/sizing/`` sizes the pair at 120 um by 2 um a side, 240 um2 of gate, and prints supply and the source against the tail's saturation at all nine corners (``doc/ota_fd.md``, Sizing). Its estimate for the filter is 603 uA at ss_hot and 591 uA at ff_hot_slow_rc, with the source 0.22 and 0.31 V above the tail's saturation there. The filter's own supply row stays open as ``piploom:spec:supply_current`` until the filter exists.
   * - R13
     - The kit's front-end deck runs GFil.i (GatPoly nofill at most 400 um by 400 um) on every cell. The plan's marker set over an 810 um square, the size of Table 1 geometries 12 to 15, gave exactly one DRC error, GFil.i. The back-end run and the maximal deck were clean. Pieces that touch do not help, because the rule takes the box of each merged shape.
     - Breaks drc for four spiral cells
     - On a spiral wider than 400 um the GatPoly nofill is drawn as separate tiles of at most 400 um on a side.
     - ``tiler::tiles`` cuts the GatPoly nofill of a spiral into tiles 0.5 um apart. The drc of ``spiral_g12`` to ``spiral_g15`` and of the 420 um marker ``spiral_tiled`` passes in ``signoff run signoff/piploom.toml``, and ``gatpoly_nofill_comes_in_tiles_of_at_most_400_um`` in ``tests/spiral.rs`` holds the tiles.
   * - R14
     - The start-up bench passed when the nodes reached the .op. A circuit with a dead state can give an .op in that state too, so the bench would pass a part that never starts.
     - Hides a start-up failure
     - The bench's targets are the designed values. VTUNE must lie inside its range, the replica's output must reach 4 IBIAS within 2 % and both common modes must lie within 5 mV of VCM. The bench prints no figure unless all three are reached.
     - Not built yet. The startup bench at every corner and a planted case with the start-up path removed, which must print no figure, will cover it. It stays open as ``unbuilt:cell:gm_tune``.

R1 to R11 came out of the plan review before any design work, and R12 to R14 out of a later round, after the architecture changed. The plan was fixed for each fault.

Second review
-------------

A second reading of the plan and the specification found five cases. Each held for the plan as written, by hand calculation where a number was involved. All five concern parts that are not built yet, so no simulation of ours could show them. Each rule is carried in ``doc/requirements.md`` and in the reason of the part's row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Case
     - Fault and failing case
     - Status
     - Where it is carried
   * - 1
     - No bench starts the tuning loop from zero. With IBIAS at 0 any VTUNE satisfies the loop, and a part whose replica collapses at a high VTUNE still passes every ``.op`` row.
     - Not built yet
     - ``unbuilt:cell:gm_tune``. The supply bench gets a transient from zero in both supply orders.
   * - 2
     - The two common-mode loops and the tuning loop can grow slowly while ``.op``, ``.ac``, ``.noise`` and a 1.2 us hd3 run all pass.
     - Not built yet
     - ``unbuilt:cell:ota_fd`` and ``unbuilt:cell:gm_tune``. A pulse bench at every corner must settle.
   * - 3
     - The spiral's LVS stand-in reads turns, width and spacing only, so an open underpass or a wrong dout passes.
     - Built
     - ``scripts/readback.py`` measures dout with the turns, width and spacing, and traces LA to LB over TopMetal2, TopVia2 and TopMetal1. It must find one path and no hole in the turns. ``make readback`` runs it on every spiral, and ``tests/readback_test.py`` holds it to a missing TopVia2, dout drawn 80 um for 100 um, a spacing one grid step under, a turn missing, two turns shorted, a second via path and unreadable files.
   * - 4
     - An unspecified output load adds to C2. With 5 pF per side Q becomes 1.15 and the response peaks by 2.1 dB at f0 = 6.0 MHz, which trim cannot mend.
     - Not built yet
     - ``unbuilt:cell:gmc_lpf``. The port table gets a load range and C2 is sized with it. The benches run at both ends of the range, and the ac bench prints a passband peak figure.
   * - 5
     - IBIAS times Ra is 38 mV, so a 5.1 mV replica offset moves G Ra to 1.15 and can take the trimmed supply current past 800 uA.
     - Not built yet
     - ``unbuilt:cell:gm_tune``. The replica offset is budgeted, and the trimmed ac and supply benches run over mismatch at the hot slow-RC corners.

Third round
-----------

The third review of the plan ("piploom plan review", Third round) ran the kit's models on a stripped pair and on four ideal transconductors and showed five faults, R15 to R19. The plan was fixed for each. The table gives what now covers each one in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 45

   * - Case
     - Fault and failing case
     - Status
     - Test or run that covers it
   * - R15
     - The sizing took G = gm / (1 + gm Rdeg/2) and left out gmb and gds, so it asked too little current of the pair at the hot corners.
     - Built
     - The sizing solves the pair with VDS = VGS and VSB = VCM - VGS from tables in VSB and at low VDS and uses the whole expression. ``the_pair_current_at_code_seven_matches_a_direct_run`` in ``tests/sizing.rs`` holds its pair current at ff_hot_slow_rc, code 7, to a bisection of the drawn pair in ngspice within 10 %. The last run gave 49.75 uA against 49.39 uA at G = 310.0 uS.
   * - R16
     - Each integrating node carries two output conductances, so H(0) = 1 / (1 + 2/A + 4/A^2), and the built transconductor's 23.9 dB gave -1.17 dB.
     - Built
     - A cross-coupled pair with its tail at VTUNE cancels the output conductance, and over-cancels it at -40 C and 27 C, where an ota_fd loaded only by capacitors latches. ``make biquad`` prints the four-transconductor bench at nine corners, and ``make biquad-test`` holds its DC gain at tt to the formula within 0.1 dB, with the drawn transconductor and with a copy without the cross-coupled pair.
   * - R17
     - The offset estimate left out the tails, and the replica budget was worked at 153 mV where code 7 at the hot wcs corners drives 132.5 mV.
     - Built
     - The estimate counts the tails through (1 + e) Rdeg/2. ``the_offset_estimate_matches_a_mismatch_run_within_thirty_percent`` holds it at tt to 40 samples of ``ota_offset`` within 30 %. The sizing prints the replica error at code 7 at ss_hot and ff_hot_slow_rc. The tune_g row with mismatch belongs to ``gm_tune`` and is not built yet.
   * - R18
     - The HD3 bench held the outputs at VCM, while G1 and G3 see their drains swing against their gates.
     - Built, missed
     - ``ota_hd3`` runs both forms at nine corners and its row takes the worse. The swinging form misses at every corner, worst -37.16 dBc at ff_hot. It stays listed as ``piploom:spec:ota_hd3/schematic``, and the bench of four as ``miss:biquad_hd3``.
   * - R19
     - Binary Ra segments with bypass switches would carry IBIAS through switches whose resistance runs from 129 ohm to 87.5 kohm.
     - Not built yet
     - The option is out of the plan. The decoder and the trim's fc at every code belong to ``gm_tune`` and the filter, listed as ``unbuilt:cell:gm_tune``.
