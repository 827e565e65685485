Design review
=============

This release of rnet16 contains the follower rnet16_follower, the resistor half rnet16_hres_half with its bias amplifier, the bias cell rnet16_bias, the node ROM rnet16_rom with its test arrays rnet16_rom_checker and rnet16_rom_inverse, and four layout primitives, matched_pair, ratio_mirror, guard_ring and rom_bit, with their example cells matched_pair_example, centre_apart_example, ratio_mirror_example, guard_ring_example and rom_bit_example. The follower is a folded-cascode amplifier with a native input pair, and the resistor half two native pass devices whose gates a symmetric OTA holds at N + VGS(Td). Their tail, source and cascode gates are lines from the diodes in rnet16_bias.

The input stage, the bias mirrors, the node, the network with its builds and the calibration are not built yet. Their rows are open items in signoff/pending.

Findings
--------

The table below takes every finding of the *Design review of the rnet16 plan*, both rounds, with its failing case, the fix that the plan carries and the test or run that covers the fix. The figures of the failing cases come from the short schematic-level ngspice runs of that review, and those of the last column from this project's runs named there.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Native input device diode-connected
     - In a five-transistor OTA in unity-gain connection the inverting input device has its drain on its gate. A native device in weak inversion has a negative VGS (about -0.14 V at tt and -0.26 V at ff_hot), so that device sits in triode. The follower then showed OUT - S of +92 mV at tt and +193 mV at ff_hot with a gain of 0.83.
     - Serious
     - The input stage and the follower are folded-cascode amplifiers, so no input device has its drain on the output. The resistor bias amplifier may be a symmetric OTA.
     - For the follower, bench headroom_follower with the rows follower_tracking and follower_margin. For the resistor's bias amplifier, a symmetric OTA, bench headroom_hres with the rows hres_amp_tracking (3.74 mV worst, sf_cold) and hres_amp_margin (13.91 mV worst, fs_hot) in the sign-off run. The input stage is not built yet, and its headroom bench is to run at both ends of the code range.
   * - 2
     - Headroom window closed at the cold corners
     - A pair drain under a PMOS diode sits at VDD - VSG, and VSG reached 0.77 to 0.88 V at ss_cold and sf_cold. With its input at 0.50 V the follower output stayed near 0.3 to 0.4 V. The narrowest corner is sf_cold.
     - Serious
     - Common mode 0.30 V with inputs from 0.20 to 0.40 V. The four headroom stacks must hold at every corner, and loads and sources run at a VSG that leaves the pair 4 U_T.
     - For the follower, bench headroom_follower at all five corners, sf_cold among them, with the rows follower_tracking and follower_margin. The crossings were run for the follower outside CI, on the extracted netlist, and *Corner crossings of rnet16* holds the commands and the figures. The first cascode sizing failed the margin row at ff with 85 °C and 1.14 V near the top of the input range, where both pair devices fell short of 4 U_T. Cascodes resized to 0.75/0.5 µm mended it, both rows now hold at every crossing, and the row follower_margin_ff_low_supply runs that crossing in CI. For the resistor half, bench headroom_hres at all five corners in the sign-off run, whose smallest margins are the tail at N = 0.20 V at ss_cold (25.16 mV) and the input device on N at 0.40 V at sf_cold (24.47 mV), and the crossings in *Corner crossings of rnet16*, where the margin is at least 73.82 mV. The input stage is not built yet, and its headroom bench is to follow the same rows.
   * - 3
     - Fixed loads against a 25:1 code range
     - A PMOS load wide enough for the largest code leaked 5.9 nA at VSG = 0 at fs_hot, which is more than the 1 nA of one branch at the smallest code. A follower on a 2 nA tail stayed at 1.12 V for every input.
     - Serious
     - The current sources and loads of the input stage switch with the same code bits as its tail.
     - Not built yet. The input stage and its bias mirrors will be covered by the headroom bench of the input stage at fs_hot at the smallest code and by the range bench (row averaging_range). The follower runs on a fixed bias and has no code.
   * - 4
     - Resistor linearity only with an ideal bias
     - With an ideal 50 nA in Td the two-half resistor deviated by 4.1 % at tt, 5.8 % at ss_cold and 6.5 % at sf_cold. With the five-transistor native bias amplifier the deviation rose to 11.2 % at ss_cold and 23.2 % at sf_cold, and R0 spread from 0.65 to 838 MΩ over the corners.
     - Serious
     - The bias amplifier keeps its input devices saturated, as a symmetric OTA with Td between its PMOS and NMOS mirror outputs. The hres bench contains the real bias circuits, and its sf_cold figure is the quoted margin.
     - Bench hres in the sign-off run, two resistor halves with their own bias amplifiers on rnet16_bias: hres_linearity is met at every corner with 6.56 % at sf_cold, the quoted margin, and the stretch row hres_linearity_incremental is missed with 22.28 %. R0 lies between 1.87 and 2.35 MΩ (row hres_r0), and both input devices keep their margin in bench headroom_hres. The crossings give at most 6.89 % (ff at -40 °C). doc/rnet16.rst (section Resistor half) holds the figures, the R0 check by two operating points and a hand value of the deviation.
   * - 5
     - Calibration overdrives the input stage
     - With node n held at V_hi and node n+1 at V_lo, the input of node n must be driven about 50 mV·L² past its target. At I_G = 30 nA this drive reached 51 mV and the recovered R·G came out 16 % low. Below about 21 nA the bisection found no solution.
     - Serious
     - The calibration runs at a bias where the resistor current at 50 mV is at most 0.4 of the smallest I_G, with IREFR lowered and IREFG raised. T is taken at the same bias, and a search that ends at its bracket fails the run.
     - Not built yet. The calibration method will be covered by a unit test at the longest code and by the calibration report.
   * - 6
     - Calibration time
     - Starting batch ngspice with the kit took 7 to 10 s and one operating point of a schematic-level network 0.68 s. A thirty-step alternating bisection needs about 9,000 points, which is 52 minutes on two cores in one session and hours as separate runs.
     - Serious
     - One ngspice session per worker, brackets taken from T, bisection along the directions that T⁻¹ decouples, and a stop at 10 µV or after 40 steps. This needs about 1,200 points, to be timed on the extracted netlist.
     - Not built yet. The calibration run time will be recorded with the calibration method, and .ci/run prints the minutes of every CI step.
   * - 7
     - ROM leakage at the hot corners
     - An off pfet_01v8_lvt of 0.42/0.35 µm leaked 258 nA at ff_hot and 440 nA at fs_hot. Four ROM bits then drew 1.5 µA at ff_hot and 2.6 µA at fs_hot per node after the read.
     - Serious
     - Every PMOS that can sit off with the full supply across it has L of at least 1 µm, which gives 34 nA for four bits at fs_hot. The supply bench measures after the read cycle.
     - Every p-channel device of rnet16_rom is 2 µm long (unit test test_every_pfet_of_the_rom_is_long). Bench rom_pattern in the sign-off run measures the supply current of one node ROM after its read cycle at the five corners, at -40 and 85 °C and at 1.14 and 1.26 V, row rom_current (at most 35 nA): 13.05 nA worst, with four contacts at fs_hot, 85 °C and 1.26 V. Eight off p-channel devices at the leakage of the plan's table give 12.77 nA against 12.78 nA at 1.14 V (doc/rnet16.rst, section ROM rnet16_rom). The node's whole current will be held by the supply bench, row node_current, once rnet16_short is built.
   * - 8
     - Codes fixed in contacts
     - A build of rnet16 holds one code per node, but the range, offset and supply rows need every node at the largest or at the smallest G.
     - Moderate
     - The builds rnet16_short and rnet16_long have uniform codes and share rnet16_node, whose code contacts are drawn in the network cell. Each build passes DRC, LVS and extraction.
     - Not built yet. The node, the network and its builds will be covered by the range, offset, offset_long and supply benches and by DRC, LVS and extraction of every build in sign-off.
   * - 9
     - Follower offsets from the mean
     - On the finite line the end nodes settle away from the mean of the inputs by 0.1 to 0.6 of the input-stage sigma, depending on L. Offsets taken against the mean carry that error into R_0 and G_0.
     - Moderate
     - T is taken first. The input-stage offsets then follow from (I - T)·v_in = a - b, with a measured under HOFF and b at the calibration bias, and the residual of that solve is reported.
     - Not built yet. The calibration method will be covered by a unit test against a linear ladder with known offsets.
   * - 10
     - Area of the resistor half and the rings
     - Drawn minimum footprints give 122 µm² for a native pair with dummies and 39 µm² for the Td row. The resistor half and its bias then need at least 161 µm² before the loads, and the rings take about 150 µm². The 900 µm² row leaves under 5 % for wiring, and the 500 µm² stretch row is out of reach for this device plan.
     - Moderate
     - The area is budgeted from drawn footprints, the natives of a node share one thick-oxide island and one ring, and the first node layout settles the budget.
     - The resistor half rnet16_hres_half is drawn with its own row hres_half_area and is missed at 266.56 µm² against 120 µm² after two recorded attempts, listed in signoff/pending. Its natives share one thick-oxide region and it has no ring. The node cell rnet16_node will be covered by the row node_area and the stretch row node_area_stretch.
   * - 11
     - Follower over the whole node's area
     - The first drawn follower covered 1342.8 µm² with 190 µm² of gate (14 %), and about 290 µm² of it was its own VBP diode and reference mirror.
     - Serious
     - Every diode in rnet16_bias, long devices folded into rows near the node pitch, no ring around a single group, and an area row for each part.
     - Row follower_area (rnet16_follower.area_um2 at most 300 µm²) in the sign-off run, missed at 562.01 µm², after the smallest attempt of 416.45 µm² missed the fold and offset rows on a new draw, and listed in signoff/pending. The bias cell rnet16_bias holds the diodes of the follower and of the resistor half and passes DRC, LVS and extraction. The resistor half has its own area row, hres_half_area.
   * - 12
     - PMOS-input five-transistor OTA as the way out
     - pfet_01v8_lvt VSG at 25 nA spans 0.113 to 0.646 V over the corners, so the + input device's VSD fails at fs_hot for every input from 0.20 to 0.40 V.
     - Serious
     - Rejected. The native folded cascode stays for both amplifiers.
     - The follower stays a native folded cascode, with the rows follower_tracking and follower_margin met at all five corners and follower_margin_ff_low_supply. The input stage is not built yet.
   * - 13
     - PMOS code legs cannot be switched off
     - An off pfet_01v8_lvt of 0.42/4 µm leaks 648 pA at fs_hot, and with 24 PMOS tail legs off the G ratio fell to 7.7.
     - Serious
     - Every code switch is an nfet_01v8_lvt in series with an NMOS leg, and the PMOS fold sources follow the code through their gate voltage.
     - Not built yet. The input stage's code_sweep bench and its headroom at fs_hot at the smallest code will cover it. The follower has no code.
   * - 14
     - Fold current collapses under leg mismatch
     - With unit legs in weak inversion 1 of 20 mismatched nodes at tt and 4 at sf_cold had no fold current left, so their G was zero.
     - Serious
     - Tail legs and fold-source legs of a node in one interleaved group, with a fold fraction of at least four sigma of their ratio at sf_cold, or a loop that holds the fold.
     - For the follower, bench fold_follower with the rows follower_fold (every corner) and follower_fold_mismatch (30 samples at tt and sf_cold). The follower of the previous release, with a fold of 5 nA, passed its 30 samples but failed on a new draw, and 300 samples at sf_cold put 26 below 25 %. Its fold is now 10 nA with the bias cell's sink drawn as strings, and 300 samples at sf_cold stay above 47.71 % (doc/rnet16.rst, section Figures of the follower). The input stage is not built yet.
   * - 15
     - Global cascode line against the code range
     - A cascode gate that suits the smallest code left the largest code's fold source in its knee at fs_hot, and the fold fell by about 42 %.
     - Moderate
     - The input stage's cascode gate follows the code from the node's own copy branch.
     - Not built yet. The input stage's fold bench at fs_hot at the largest code will cover it. The follower has one fixed bias, and its cascodes share the VBP line of its sources.
   * - 16
     - Current budget added up wrongly
     - The resistor half with a symmetric OTA draws about 200 nA, and the bias cell's share is at least 15.3 nA.
     - Minor
     - Budget restated at about 460 nA per node.
     - The follower's share is in doc/rnet16.rst (60.2 nA at tt with its part of the bias cell, from the sign-off run's headroom bench), and a resistor half draws 167.85 to 218.81 nA over the five corners in bench headroom_hres. The supply bench and the row node_current are not built yet.
   * - 17
     - IREFG unit, leg weights and bit order not stated
     - 64 nA divided 32:1 gives 2 nA against a smallest tail of 1.2 nA, and the plan gave no weights.
     - Minor
     - IREFG 40 nA, unit 1.25 nA, binary legs of 2, 4, 8 and 16 units with bit 0 the smallest.
     - The datasheet's pin table states IREFG at 40 nA and its unit of 1.25 nA. The bias mirrors and the code_sweep bench are not built yet.
   * - 18
     - Offset row passed on a lucky draw
     - The follower's stretch row of 2.5 mV was met with 2.31 mV on 30 fixed samples, while 100 samples with another seed gave 2.70 mV and the hand calculation 2.56 mV.
     - Minor
     - The follower's binding budget is 3.3 mV, and each offset figure is quoted with the hand calculation and a larger draw.
     - Row follower_offset_budget (3.3 mV, 30 samples at tt) in the sign-off run, and doc/rnet16.rst (section Offset) with the 30-sample figure, a 100-sample draw with seed 7001 and the Pelgrom hand estimate side by side. The follower of the previous release then failed the budget itself on a new draw (3.55 mV), and the present one has a hand estimate of 2.54 mV. Its 30 samples give 2.36 mV since the IREFG diode changed the draw (1.81 mV before), so the stretch row follower_offset is met on them by 0.14 mV while the hand estimate misses it.

Cases from the second review
----------------------------

These cases were found by reading the plan, and nothing was simulated for them. Each row gives the rule that the parts follow, and the open items that remain in signoff/pending under the keys given. Case 3 is built for the test arrays and stays open for rnet16.

.. list-table::
   :header-rows: 1
   :widths: 3 30 40 27

   * - No.
     - Case
     - Rule
     - Pending keys
   * - 1
     - No row or bench looks at what the 14 intermediate codes do to G. A mix-up of bit order or leg weights between the bias mirror and codes/rnet16.csv passes every bench that uses only the smallest and the largest code. It also passes LVS, because both views come from one generator, and the calibration, because its reference comes from the same network.
     - The datasheet states the bit order and the leg weights. One option is bit 0 as the least significant bit and binary weights of 1, 2, 4 and 8 units on top of the unit leg, and the choice will be fixed with the bias mirrors. A bench measures G at all 16 codes at every corner, with a binding row against the stated weights.
     - punchgrid:bench:code_sweep
   * - 2
     - Calibration by repeated operating points can lose the codes held in the ROM latches. Each op is solved afresh, and with READ low a latch has two stable states and a metastable one, so a solve can settle a latch in another state.
     - After the read cycle every op gets a nodeset on both nodes of every latch, taken from its read result. The run fails when any latch differs from codes/rnet16.csv after a solve.
     - punchgrid:study:calibration
   * - 3
     - The ROM rows can pass a latch that can be written in one direction only, because every latch starts from the state that the simulator picks, and that state can already be the expected bit.
     - Both ROM benches start every latch at the complement of its expected bit by initial conditions, confirm that state before the read cycle, and then read.
     - rnet16:spec:rom_read. The rule is built for rom_pattern: its deck sets every latch output to the complement of its bit, and its script fails the run when a latch is not at that complement at 0.9 µs (unit tests test_latch_not_at_its_complement and test_many_latches_not_at_their_complement). In the sign-off run every latch of both arrays was written, half high by the read and half low by the precharge, with 0 wrong bits at all 20 conditions.

Findings while building the input stage
---------------------------------------

The first finding came from schematic runs of the input stage study (doc/rnet16.rst, section Input stage rnet16_input_stage (design study)), the second from runs outside the project of that study stage driving N of the extracted follower and resistor half. The plan resolves neither, so both stay open under the keys given.

.. list-table::
   :header-rows: 1
   :widths: 3 30 40 27

   * - No.
     - Case
     - Rule needed
     - Pending keys
   * - 1
     - The fold sources' leakage rule (under a tenth of their current at code 0, fs_hot) fixes their overdrive at code 15, because leakage and drive both scale with W/L. For pfet_01v8_lvt this is about 0.44 V at fs_hot, which needs about 0.49 V across the sources, while the native pair leaves at most 0.49 V at 1.14 V. The study stage misses the margin row at code 15 at every corner by 173 to 258 mV. Raising IREFR and IREFG together does not help, since the bound does not depend on the current.
     - A plan change: a smaller code range per stage, sources that leak less at the same drive, or a headroom rule for moderate inversion that the project adopts.
     - punchgrid:cell:rnet16_input_stage
   * - 2
     - A node driven by the study input stage at the smallest codes oscillates: the follower and resistor half present a negative conductance at N, which benches holding N by a source hide.
     - N needs more capacitance or damping.
     - punchgrid:cell:rnet16_node
