rnet16
======

rnet16 is a one-dimensional resistive smoothing network of 16 nodes on sky130A, supplied from 1.2 V. Every node drives its input S onto the node net N through a transconductance stage of conductance G, joins its two neighbours through transistor resistors R, and buffers N to its output through a unity-gain follower. Each output is a local average of the inputs over a characteristic length of L = 1/sqrt(R·G) nodes (*Design and Test of an Optically Configurable Resistive Network*, section 1.2.2). A 4-bit code per node, held in a contact-programmed ROM, switches the legs of the node's bias mirrors and so sets G node by node.

This release contains the follower rnet16_follower, the horizontal-resistor half rnet16_hres_half, whose pass gates the follower biases through the diode-connected Td in its output branch, the bias cell rnet16_bias, and the node ROM rnet16_rom with its two test arrays. The input stage, the bias mirrors, the node and the network are not built yet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - S0 to S15
     - input
     - node inputs, from 0.20 to 0.40 V around a common mode of 0.30 V
   * - OUT0 to OUT15
     - output
     - buffered node voltages, each loaded by 1 pF in the testbenches
   * - IREFG
     - input
     - reference current of the transconductance stages, 40 nA, divided 32:1 into a unit of 1.25 nA in every node
   * - IREFF
     - input
     - reference current of the followers, 80 nA, which sets the follower bias of every node and, through each follower's output branch, the horizontal resistors
   * - PRE_N
     - input
     - ROM precharge, active low
   * - READ
     - input
     - ROM evaluate, active high
   * - HOFF
     - input
     - calibration mode with every horizontal resistor turned off (L = 0)

The reference currents are supplied from outside the block, and each enters one diode in rnet16_bias. The testbenches drive them with ideal current sources, which belong to the testbench. The code held in the ROM is undefined until the first read cycle.

Specification
-------------

Every row must hold on the extracted netlist at every corner, and the row follower_margin_ff_low_supply at the ff_hot corner with the supply at 1.14 V. The rows down to rom_pattern come from the locked limits file signoff/rnet16.limits.toml, and the follower, resistor and ROM rows below them are the project's own, in signoff/rnet16.toml. Stretch rows are measured and printed, but gate nothing. The figures come from ``signoff run signoff/rnet16.toml`` on the extracted netlists of rnet16_bias, rnet16_follower, rnet16_hres_half, rnet16_rom and its test arrays (the sign-off run below), with 30 mismatch samples and the seeds 1 to 30 where a row has samples.

.. list-table::
   :header-rows: 1
   :widths: 16 18 9 30 27

   * - Row
     - Figure
     - Limit
     - Condition
     - State
   * - hres_linearity
     - hres.r_dev_pct
     - at most 10 %
     - V/I of one horizontal resistor with its own bias circuits against its small-signal value at 0 V, for abs(V) up to 50 mV and both signs
     - met, 6.52 % worst at sf_cold
   * - hres_linearity_incremental (stretch)
     - hres.r_inc_dev_pct
     - at most 10 %
     - the same with the incremental dV/dI
     - missed, 22.17 % at sf_cold
   * - averaging_range
     - range.l_ratio
     - at least 4
     - L of rnet16_long (every node at its smallest G) over L of rnet16_short (every node at its largest G)
     - open, because rnet16_short, rnet16_long and the range bench are not built yet
   * - node_offset
     - offset.node_offset_mv
     - sigma at most 5 mV
     - OUT8 − S8 of rnet16_short with all inputs equal, 30 mismatch samples at tt
     - open, because rnet16_short and the offset bench are not built yet
   * - node_offset_long
     - offset_long.node_offset_mv
     - sigma at most 5 mV
     - the same on rnet16_long
     - open, because rnet16_long and the offset_long bench are not built yet
   * - node_current
     - supply.node_current_ua
     - at most 1 µA
     - supply and reference currents of rnet16_short over 16, after the read cycle
     - open, because rnet16_short and the supply bench are not built yet
   * - node_area
     - rnet16_node.area_um2
     - at most 900 µm²
     - bounding box of the node cell
     - open, because rnet16_node has no layout yet. The follower, the resistor half and the ROM take 671.70 µm² of it.
   * - node_area_stretch (stretch)
     - rnet16_node.area_um2
     - at most 500 µm²
     - the same
     - open, not measured until rnet16_node exists, and out of reach for this device plan by its own budget
   * - rom_read
     - rom.read_errors
     - 0
     - bits of rnet16 that read other than their contacts after one read cycle, at -40 and 85 °C and at 1.14 and 1.26 V on every corner
     - open, because rnet16 and the rom bench are not built yet. The bench will start every latch at the complement of its bit, as rom_pattern does.
   * - rom_pattern
     - rom_pattern.read_errors
     - 0
     - the same for the checkerboard and inverse-checkerboard arrays of 16 × 4 bits
     - met, 0 at every corner and condition, each latch started at the complement of its bit
   * - follower_tracking
     - headroom_follower.out_minus_in_mv
     - at most 5 mV
     - worst abs(OUT − N) of the follower for N from 0.20 to 0.40 V, 1 pF on OUT
     - met, 0.722 mV worst at ss_cold
   * - follower_margin
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - smallest VDS margin of any device of the follower and the bias cell over the same sweep, with the resistor half in place
     - met, 19.05 mV worst at fs_hot
   * - follower_margin_ff_low_supply
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - the same margin at ff, 85 °C and 1.14 V (the ff_hot corner with vdd = 1.14)
     - met, 56.58 mV
   * - follower_offset_budget
     - offset_follower.offset_mv
     - sigma at most 3.3 mV
     - OUT − N of the follower on the bias cell at N = 0.30 V, 30 mismatch samples at tt
     - met, sigma 3.07 mV
   * - follower_offset (stretch)
     - offset_follower.offset_mv
     - sigma at most 2.5 mV
     - the same
     - missed, sigma 3.07 mV, and 2.75 mV by the hand estimate of section Offset
   * - follower_area
     - rnet16_follower.area_um2
     - at most 300 µm²
     - bounding box of the follower cell
     - missed, 466.32 µm² (section Layout)
   * - follower_fold
     - fold_follower.fold_min_pct
     - at least 25 %
     - least current in the F1 and F2 cascodes over its nominal 10 nA, N from 0.20 to 0.40 V
     - met, 95.90 % worst at ss_cold
   * - follower_fold_mismatch
     - fold_follower.fold_min_pct
     - at least 25 % in every sample
     - the same in 30 mismatch samples at tt and at sf_cold
     - met, 85.92 % worst (sf_cold, sample 30)
   * - follower_overshoot
     - step_follower.overshoot_pct
     - at most 10 %
     - overshoot of OUT for a 50 mV step on N from 0.20, 0.30 and 0.35 V, 1 pF on OUT
     - met, 0.04 % worst at ss_cold
   * - hres_r0
     - hres.r0_mohm
     - 1 to 4 MΩ
     - small-signal resistance of two halves at V = 0, which sets the averaging range with the input stage's G
     - met, 1.77 to 2.39 MΩ
   * - hres_off_share
     - hres.hoff_share_pct
     - at most 1 %
     - resistor current at ±50 mV with HOFF asserted over the current without it
     - met, 0.02 % worst at ff_hot
   * - follower_tail_overshoot
     - loop_follower.tail_overshoot_pct
     - at most 20 %
     - overshoot of D1 after a 1 mV step on N with OUT held at 0.30 V, which leaves only the tail loop closed
     - missed, 27.40 % worst at ss_cold (section Tail loop)
   * - hoff_disturbance, hoff_settle (stretch, no limit)
     - hoff_follower.hoff_disturbance_mv, hoff_settle_us
     - none
     - largest departure of OUT after HOFF is released, and the time until OUT is back within 0.1 mV, with N held at 0.30 V by a source
     - 8.21 to 10.99 mV, 5.84 to 7.42 µs
   * - hres_linearity_mismatch (stretch)
     - hres.r_dev_pct
     - at most 10 % in every sample
     - the V/I deviation of hres_linearity in 30 mismatch samples at tt
     - missed, 15.66 % in sample 29, mean 7.73 %
   * - hres_amp_tracking
     - headroom_follower.out_minus_in_mv
     - at most 5 mV
     - worst abs(X − N), where X, the source of Td, is now OUT of the follower
     - met, 0.722 mV worst at ss_cold
   * - hres_amp_margin
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - smallest VDS margin of the follower with Td in its output branch and of the bias cell, the pass devices, the transmission gate and Td aside
     - met, 19.05 mV worst at fs_hot
   * - hres_half_area
     - rnet16_hres_half.area_um2
     - at most 120 µm²
     - bounding box of the resistor half
     - missed, 140.63 µm² (section Resistor half)
   * - rom_current
     - rom_pattern.rom_current_na
     - at most 35 nA
     - supply current of one node ROM after its read cycle, the larger of the ROMs with four contacts and with none, at -40 and 85 °C and at 1.14 and 1.26 V on every corner
     - met, 13.05 nA worst at fs_hot, 85 °C and 1.26 V
   * - rom_area
     - rnet16_rom.area_um2
     - at most 80 µm²
     - bounding box of the node ROM
     - met, 64.75 µm²

The VDS margin of a device is its VDS minus what it needs, which is 4 U_T below threshold, and the larger of 4 U_T and the overdrive plus 50 mV above threshold. Fingers in series are judged as one stack from end to end, with the overdrive of the finger at the source end. The headroom bench evaluates the margin at 11 input voltages from 0.20 to 0.40 V.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - -40 °C
     - high
   * - ff_hot
     - ff
     - 1.26 V
     - 85 °C
     - low
   * - sf_cold
     - sf
     - 1.14 V
     - -40 °C
     - low
   * - fs_hot
     - fs
     - 1.14 V
     - 85 °C
     - high

The kit's sf corner has the fast NMOS and the slow PMOS. The specified ranges are a supply of 1.2 V ± 5 % and a temperature from -40 to 85 °C. The combinations that the five corners leave out are run outside CI and kept in *Corner crossings of rnet16*. One of them, ff at 85 °C and 1.14 V, is also the row follower_margin_ff_low_supply, so CI runs it with every headroom run.

Bias cell rnet16_bias
---------------------

rnet16_bias sits once at the left end of the row and holds every diode of the block's bias, so that a node holds only output legs on the global gate lines. IREFF enters a diode of eight units of nfet_01v8_lvt 2/2 µm, whose gate and drain is the line IREFF, so every unit on that line carries 10 nA. Six strings of two such units in series sink 30 nA from a PMOS diode of pfet_01v8_lvt 0.84/15 µm (three fingers of 0.84/5 µm in series), whose gate and drain is the line VBP. The follower's current sources are the same device as that diode, so each carries about 30 nA. An inverter (pfet_01v8_lvt 0.42/1 µm, nfet_01v8_lvt 0.42/0.5 µm) makes HOFF_N from HOFF for the transmission gates of every resistor half. IREFG enters a diode of eight fingers of nfet_01v8_lvt 1.68/1.2 µm, the gate line of the input stage's unit legs. The IREFR diode and its switch of the previous release are removed, because the resistor is now biased by the follower.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground, on metal-1 rails at the heights of the follower's rails, and a second ground rail at the height of the resistor half's
   * - IREFF
     - input
     - 80 nA into the diode, at 0.330 V at tt, and the line to the followers' sinks
   * - VBP
     - output
     - gate line of the followers' current sources and cascodes, 0.589 V below VDD at tt
   * - HOFF
     - input
     - resistor off, active high
   * - HOFF_N
     - output
     - complement of HOFF, to the n device of every transmission gate
   * - IREFG
     - input
     - 40 nA into the diode, and the gate line of the input stage's legs, 1.0 µm above the resistor half's ground rail

The voltages are those of a schematic operating point at tt with N = 0.30 V (``signoff sim signoff/studies.toml gm_follower --schematic --corner tt``). The cell is 30.21 µm wide and 24.36 µm tall, 743.38 µm² in the sign-off run, and it passes DRC, LVS and extraction there. Its lower part holds the IREFF diode, the sink strings and the VBP diode under one n-well band at the height of the follower's second source row, its middle part the inverter at the resistor half's heights, and its top part the IREFG diode. The inverter stands 19 µm from the right edge, clear of the resistor half's thick-oxide rows that abut there.

Follower rnet16_follower
------------------------

Circuit
~~~~~~~

The follower is a folded-cascode amplifier with a native NMOS input pair in unity-gain connection from N to OUT. The pair's drains F1 and F2 are the fold nodes, each held by a PMOS current source on the VBP line, and a PMOS cascode on the same line carries each fold current down. The left cascode drains into D1 and the right one into VG. Both fold branches end in sinks on the IREFF line, the left one at D1 and the right one at OUT, and D1 drives the gate of the tail. The tail therefore carries the two source currents less the two sink currents, and each fold equals its sink current whatever the mismatch of the sources and the pair. In the node the resistor half's Td, diode-connected, runs from VG to OUT, so the right branch's 10 nA flows through Td and sets VG = OUT + VGS(Td), which biases the pass gates (section Resistor half). OUT is the gate of the feedback pair device. A PMOS capacitor on D1 damps the tail loop (section Tail loop).

.. list-table::
   :header-rows: 1
   :widths: 24 18 14 10 10 24

   * - Device
     - Model
     - Finger W/L (µm)
     - Fingers
     - In series
     - Current at tt (nA)
   * - input pair, each side
     - nfet_03v3_nvt
     - 7/0.9
     - 6
     - 1
     - 21.66
   * - current sources, each
     - pfet_01v8_lvt
     - 0.84/5
     - 1
     - 3
     - 32.17
   * - cascodes, each
     - pfet_01v8_lvt
     - 1.5/0.5
     - 1
     - 2
     - 10.51
   * - sinks, each
     - nfet_01v8_lvt
     - 2/2
     - 2
     - 2
     - 10.51
   * - tail
     - nfet_01v8_lvt
     - 2/7
     - 1
     - 1
     - 43.48
   * - capacitor on D1
     - pfet_01v8_lvt
     - 2/2.5
     - 2
     - 1
     - none, source and drain on VDD

The currents are those of ``signoff sim signoff/studies.toml gm_follower --schematic --corner tt`` at N = 0.30 V, where D1 sits at 0.416 V and T at 0.454 V. Every row of devices has a dummy at each end, 0.5 µm long in the long-channel rows. The sources carry about 30 nA so that the pair keeps about 20 nA a side with 10 nA in Td, the current that the resistor's linearity needs. Sources of 0.84/20 µm, four fingers in series, left the F2 cascode at fs_hot and N = 0.40 V at −8.95 mV of margin in a schematic run, because VDD − VG must hold both the source and the cascode and VG is 0.27 V above OUT there. Three fingers in series give the cascode 19 mV.

Cell pins
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V, metal-1 rail at the top edge over the n-well tap
   * - VSS
     - supply
     - ground, also the substrate and the pair's bulk, metal-1 rail at the bottom edge
   * - N
     - input
     - node voltage, 0.20 to 0.40 V
   * - OUT
     - output
     - follows N, loaded by 1 pF in the benches, and the source of Td in the resistor half
   * - VG
     - output
     - drain of the output cascode, the drain and gate of Td in the resistor half
   * - IREFF
     - input
     - sink gate line from rnet16_bias
   * - VBP
     - input
     - source and cascode gate line from rnet16_bias

D1, F1 and T carry labels on metal, so that the benches probe them in the extracted netlist.

Figures
~~~~~~~

Every figure below is from the sign-off run on the extracted netlists, with one rnet16_bias feeding one rnet16_follower and its rnet16_hres_half, whose ML and MR are tied to N, 80 nA into IREFF and 40 nA into IREFG. The headroom bench leaves the pass devices and the transmission gate out of the margins, because they run in triode by design, and the conducting device of the bias cell's inverter, and it names Td as a diode (``--diode vg:out``). Td's VDS equals its VGS, so the rule of overdrive plus 50 mV can't apply to it, and the resistor rows judge it. The supply current is that of the bench's supply source, which feeds the two references, the VBP branch and the follower. It changes by at most 0.03 nA over the sweep. At ff_hot with the supply at 1.14 V the least margin is 56.58 mV (row follower_margin_ff_low_supply).

.. list-table::
   :header-rows: 1
   :widths: 11 11 10 40 11 17

   * - Corner
     - OUT − N worst (mV)
     - Margin (mV)
     - Limiting device at N = 0.40 V
     - Supply current (nA)
     - Fold least (%)
   * - tt
     - 0.599
     - 58.36
     - current source on F2, VSD 287.6 mV, needs 229.2 mV
     - 216.83
     - 101.34
   * - ss_cold
     - 0.721
     - 46.69
     - current source on F2, VSD 232.7 mV, needs 186.0 mV
     - 208.29
     - 95.90
   * - ff_hot
     - 0.478
     - 64.58
     - current source on F2, VSD 333.7 mV, needs 269.1 mV
     - 223.24
     - 105.62
   * - sf_cold
     - 0.669
     - 56.67
     - current source on F2, VSD 230.2 mV, needs 173.5 mV
     - 209.06
     - 97.83
   * - fs_hot
     - 0.634
     - 19.05
     - cascode on F2, VG to F2, VSD 142.5 mV, needs 123.5 mV
     - 221.04
     - 103.94

**Supply current.** At tt the two sources carry 32.17 nA each, so the follower itself draws 64.3 nA, and with the bias cell's share over 16 nodes ((80 + 30)/16 nA) a node's follower costs about 71 nA. The previous release drew 53.5 nA in its follower and 193.09 to 200.80 nA in the resistor half's amplifier at tt, about 254 nA together with its bias share, and 221 to 285 nA over the corners.

**Fold current.** The fold of each side is its cascode current, and in this circuit it equals the sink's current by construction. Over 30 mismatch samples at sf_cold the least fold was 85.92 % of 10 nA (sample 30), against 52.07 % for the previous follower. fold_follower with 300 samples at sf_cold gave 79.73 % on the schematic of the follower with a 5/0.9 µm pair (``signoff sim signoff/rnet16.toml fold_follower --corner sf_cold --samples 300 --schematic``).

**Step response.** step_follower applies 50 mV steps on N from 0.20, 0.30 and 0.35 V with 1 pF on OUT. OUT overshoots by at most 0.04 % (ss_cold). The study poles_follower runs on the new circuit and gave an output-loop phase margin of 79 to 82 degrees on the schematic of the follower with the 5/0.9 µm pair. The pole study of the previous release, with its NMOS mirror, is not repeated here.

These benches hold N with a voltage source. The follower and the resistor half present a negative conductance at N near the follower's unity-gain frequency, and a node whose N is driven by the study input stage at the smallest codes, with nothing added on N, oscillates, so the node must give N enough capacitance or damping.

Tail loop
~~~~~~~~~

The loop from D1 through the tail, the pair and F1 back through the left cascode to D1 has its dominant pole at D1, where the tail's transconductance over the capacitance of D1 sets the unity-gain frequency, and further poles at F1 and at the pair's source T. loop_follower holds OUT at 0.30 V with a voltage source, which opens the output loop, steps N by 1 mV and reports the overshoot of D1 beyond its final value as a share of its net change. A 50 mV step that OUT follows was tried first, and there D1 moves by 0.53 mV net under a transient of about 20 mV, so no percentage of it means anything. The study loop_ac_follower (schematic only) rebuilds the follower from its parts with the loop broken at the tail's gate and a replica of the tail's gate load on D1, and gives the phase margin.

.. list-table::
   :header-rows: 1
   :widths: 42 29 29

   * - At tt, schematic, pair 5/0.9 µm, tail 2/2 µm × 3
     - Phase margin (degrees)
     - Overshoot of D1 (%)
   * - no capacitor on D1
     - 41.9 at 1.38 MHz
     - 35.71
   * - capacitor 2/2 µm × 2
     - 66.9 at 518 kHz
     - 1.17

The two methods rank the designs alike. For a loop of two poles a phase margin of 45 degrees goes with an overshoot of about 23 %, close to the row's 20 %.

On the extracted netlist the overshoot is larger, because the fold node F1 and T carry the wiring and the larger pair. An ideal capacitor added to D1 in a copy of the deck (not kept) on the extracted follower of attempt 1 below brought tt from 28.0 % to 23.6, 19.9, 14.3, 7.1 and 1.6 % for 20, 40, 80, 160 and 300 fF, and 20 fF on F1 or on T raised it to 33.8 and 31.1 %. A smaller tail (0.42/2 to 0.42/4 µm) made it worse on the schematic, because the tail's own gate is much of D1's capacitance, and a long tail of 2/7 µm helped.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Layout
     - Overshoot of D1, extracted (%)
     - Worst corner
   * - 1
     - pair 7/0.9 µm, tail 2/2 µm × 3, capacitor 2/2 µm × 2
     - 27.19 to 38.02
     - ss_cold
   * - 2
     - the same with the tail 2/7 µm and the capacitor 2/2.5 µm × 2, the longest that fits beside the first source's pads
     - 17.08 to 27.40
     - ss_cold

The row follower_tail_overshoot is missed at ss_cold, sf_cold and fs_hot and is listed in signoff/pending. The study points to about 150 fF more on D1, about 18 µm² of MOS gate, or a tail split into a leg on IREFF and a smaller leg on D1, which halves the loop's transconductance (1.6 to 9.7 % on the schematic with two legs of 2/1.5 µm × 2). Neither fits the present floorplan without a further row.

**HOFF release.** hoff_follower holds N at 0.30 V with 1 pF on OUT, asserts HOFF and releases it. The discharged pass gates pull VG down through the transmission gate, and OUT departs from its final value by 8.21 to 10.99 mV and returns within 0.1 mV after 5.84 to 7.42 µs, the larger figures at fs_hot. The figures are printed through two stretch rows without a limit, because signoff runs only a bench that some row reads. These figures hold with N held by a source. In the network only the input stage's G returns N after a HOFF edge, and at the smallest codes the outputs are still millivolts off 20 µs after HOFF changes, so the calibration's wait is not known yet.

Offset
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Sigma of OUT − N (mV)
     - Run
   * - 30 mismatch samples at tt, seeds 1 to 30
     - 3.07
     - sign-off run, row follower_offset_budget
   * - 100 mismatch samples at tt, seed 7001, schematic
     - 3.21
     - ``signoff sim signoff/rnet16.toml offset_follower --corner tt --schematic --samples 100 --seed 7001``, with the tail 2/2 µm × 3
   * - 100 mismatch samples at tt, seed 7101, schematic
     - 2.48
     - the same with ``--seed 7101``
   * - Pelgrom hand estimate
     - 2.75
     - below

OUT − N is the threshold difference of the pair plus those of the sources and of the sinks, each referred to the input by its transconductance over that of a pair side. With the gm of ``gm_follower`` at tt (pair side 732.8 nS, source stack 309.7 nS, sink stack 297.5 nS):

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 14 14 24

   * - Device
     - Stack W/L (µm)
     - A (mV·µm)
     - sigma_VT (mV)
     - gm / gm pair
     - Input-referred (mV)
   * - input pair
     - 42/0.9
     - 8.2
     - 1.334
     - 1
     - 1.334
   * - current source
     - 0.84/15
     - 10.9
     - 3.071
     - 0.423
     - 1.298
   * - sink
     - 4/4
     - 5.5
     - 1.375
     - 0.406
     - 0.558

.. math::

   \sigma_{OUT-N} = \sqrt{2\,(1.334^2 + 1.298^2 + 0.558^2)}\ \text{mV} = 2.75\ \text{mV}

The pair holds 47 % of the variance, the sources 45 % and the sinks 8 %. With a pair of 5/0.9 µm fingers the 30 samples gave 2.84 mV but 100 samples with seed 7001 gave 3.58 mV, over the 3.3 mV budget, so the pair was widened to 7/0.9 µm (3.21 mV on that draw). The 30 samples of the sign-off run changed with the tail and the capacitor, because the draw follows the devices, and now give 3.07 mV.

Layout
~~~~~~

The follower is drawn at the node pitch of 29.7 µm and is 15.52 µm tall, 466.32 µm² in the sign-off run, and passes DRC, LVS and extraction there. The floorplan is stated as rows of parts (punchgrid/cells/follower.py), and one placer gives every part its position.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Row, from the bottom
     - Parts, from the left
     - Height (µm)
   * - VSS rail
     - substrate tap strip
     - 0.32
   * - pair and column
     - native pair, 12 fingers ABBA in its thick-oxide island, and at its right edge a column of the two sinks with the two cascodes above them
     - 9.66
   * - tail row
     - tail, first source, and the capacitor above the first source
     - 2.92
   * - second source row
     - the second source over the tail
     - 1.80
   * - VDD rail
     - n-well tap strip
     - 0.68

The sinks, the tail and the capacitor are drawn with their common source on a bar under the diffusion (device_row with source_below), which makes a 2/2 µm row 2.9 µm tall instead of 4.2 µm. One n-well holds every PMOS device and the VDD rail. The lines IREFF (2.0 µm) and VBP (9.3 µm) cross the cell on metal 3.

.. list-table::
   :header-rows: 1
   :widths: 8 50 14 14 14

   * - Attempt
     - Layout
     - Area (µm²)
     - Gate (µm²)
     - Gate density
   * - 1
     - plan only, standard rows with the two sinks side by side in a bottom row
     - about 552
     - 134.2
     - about 24 %
   * - 2
     - plan only, standard rows with the sinks in a column beside the pair
     - about 490 to 505
     - 134.2
     - about 27 %
   * - 3
     - drawn, source-below rows, pair 5/0.9 µm
     - 406.42
     - 134.2
     - 33 %
   * - 4
     - pair 7/0.9 µm for the offset budget
     - 466.32
     - 155.8
     - 33 %
   * - 5
     - tail 2/7 µm and capacitor 2/2.5 µm × 2 for the tail loop
     - 466.32
     - 159.8
     - 34 %

The gate areas count the active fingers (pair 75.6 µm², sources 25.2, cascodes 3.0, sinks 32.0, tail 14.0, capacitor 10.0 in attempt 5). The height is set at the left edge by the rail, the pair row, the tail row, the second source and the VDD rail, every step at the rule minimum, and the pair row alone is 62 % of it. 300 µm² would leave 10.1 µm of height, less than the pair row and the rails, so follower_area stays in signoff/pending. In the node the resistor half sits on the follower's VDD rail, and its thick-oxide rows begin 0.225 µm above its bottom edge, nearer than hvi.5 allows to the follower's n-well, so the node must keep that space (not checked here, because each cell is checked alone).

Resistor half rnet16_hres_half
------------------------------

Circuit
~~~~~~~

The horizontal resistor between two nodes is two pass devices in series, one from each node. The right pass device of a node runs from N to MR, the left one from N to ML, and MR of one node abuts ML of its right neighbour. Each pass device is eight fingers of nfet_03v3_nvt 0.42/0.9 µm in series. Td, 40 such fingers in series, is diode-connected from VG to OUT and carries the follower's output branch, 10 nA. OUT follows N within the follower's offset, so the pass gates PG, which follow VG, sit at N + VGS(Td), and each pass device, five times shorter than Td, runs at five times Td's current at V = 0 (*Design and Test of an Optically Configurable Resistive Network*, section 3.1.2). The half has no amplifier and no bias of its own.

.. list-table::
   :header-rows: 1
   :widths: 26 18 14 10 32

   * - Device
     - Model
     - W/L (µm)
     - In series
     - Net
   * - pass devices, left and right
     - nfet_03v3_nvt
     - 0.42/0.9
     - 8
     - ML to N and N to MR, gate PG
   * - Td
     - nfet_03v3_nvt
     - 0.42/0.9
     - 40
     - VG to OUT, gate VG
   * - switch, n side
     - nfet_01v8_lvt
     - 0.42/0.5
     - 1
     - VG to PG, gate HOFF_N
   * - switch, p side
     - pfet_01v8_lvt
     - 0.42/1
     - 1
     - VG to PG, gate HOFF
   * - pull-down
     - nfet_01v8_lvt
     - 0.42/0.5
     - 1
     - PG to VSS, gate HOFF

HOFF turns the resistor off for the calibration. The transmission gate opens and the pull-down grounds PG, while VG, which carries the follower's output current, is never pulled down.

Cell pins
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V, for the n-well of the p switch
   * - VSS
     - supply
     - ground and the substrate, metal-1 rail at the top edge
   * - N
     - input
     - node voltage, 0.20 to 0.40 V, on metal 3
   * - ML, MR
     - inout
     - ends of the left and right pass devices, on metal 3 at the left and right cell edges
   * - VG, OUT
     - input
     - drain and source of Td, from the follower
   * - HOFF, HOFF_N
     - input
     - resistor off, active high, and its complement from rnet16_bias, metal 3 at 2.4 and 3.1 µm across the cell

PG carries a label on metal, so that the benches probe it in the extracted netlist.

Figures
~~~~~~~

The hres bench holds two follower and resistor-half pairs on one rnet16_bias, their nodes at 0.30 V ± V/2 and a 0 V source between MR of the left half and ML of the right half. It sweeps V from −50 to +50 mV, once normally and once with HOFF at the supply, and punchgrid/hres.py gives R0 (the slope over the two points next to 0 V), the largest deviation of V/I from R0, that of the slope between neighbouring points, and the off share at ±50 mV. The figures below are from the sign-off run with 1 mV steps. The deck now steps by 2 mV, because every point of its sweeps takes gmin stepping and the mismatch row runs it 30 times, and at tt and sf_cold 2 mV steps gave the same R0 and V/I deviations within 0.01 % (``signoff sim signoff/rnet16.toml hres --corner tt,sf_cold``).

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 14

   * - Corner
     - R0 (MΩ)
     - V/I deviation (%)
     - dV/dI deviation (%)
     - Off share (%)
   * - tt
     - 2.11
     - 4.03
     - 13.34
     - 0.00
   * - ss_cold
     - 1.90
     - 5.81
     - 19.66
     - 0.00
   * - ff_hot
     - 1.98
     - 2.40
     - 7.87
     - 0.02
   * - sf_cold
     - 1.77
     - 6.52
     - 22.17
     - 0.00
   * - fs_hot
     - 2.39
     - 2.87
     - 9.45
     - 0.00

hres_linearity is met at every corner, and the stretch row on the incremental deviation is missed at tt, ss_cold and sf_cold. Over 30 mismatch samples at tt the V/I deviation averages 7.73 % and reaches 15.66 % (sample 29), six samples over 10 %, because two mismatched halves make the curve lopsided. That is the stretch row hres_linearity_mismatch, and the binding row is judged without mismatch. The review draw with seed 9202 (``signoff sim signoff/rnet16.toml hres --corner tt --schematic --samples 30 --seed 9202``) gave R0 from 1.80 to 2.47 MΩ, none outside 1 to 4 MΩ, and V/I deviations from 3.35 to 11.42 %, one sample (92020006) over 10 %, against 1.57 to 5.66 MΩ and 3 to 41 % for the previous cells. The draw with seed 9201 of the previous bias amplifier's X − N has no counterpart, because X is now OUT, whose offset is the follower's (section Offset).

R0 also comes from two operating points at V = −1 and +1 mV (``signoff sim signoff/studies.toml hres_r0 --schematic``), which gave the bench's R0 to four digits at every corner on the schematic.

R against IREFF
~~~~~~~~~~~~~~~

R0 follows IREFF, because IREFF sets the sink that Td carries. ``signoff sim signoff/rnet16.toml hres --corner tt --schematic --samples 0 --at ireff=40n,80n,160n`` gave:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - IREFF (nA)
     - R0 (MΩ)
     - V/I deviation (%)
   * - 40
     - 3.52
     - 6.47
   * - 80
     - 2.12
     - 4.05
   * - 160
     - 1.34
     - 2.23

These runs hold the follower with a 5/0.9 µm pair and a tail of 2/2 µm × 3, which do not set Td's current. The follower rows were not run at 40 and 160 nA, so the range in which all of them hold is not stated yet, and the third-review study found the sources 13 mV out of saturation at 160 nA. The calibration sets R through IREFF within that range once it is measured.

Layout
~~~~~~

The half is drawn at the node pitch of 29.7 µm and is 4.735 µm tall, 140.63 µm² in the sign-off run, and passes DRC, LVS and extraction there. The matched row is folded into four rows, each holding two fingers of the left pass device, ten of Td and two of the right pass device in that order, each device on its own diffusion, with a dummy only at each row's ends. Rows 2 and 4 are drawn flipped, so two facing rows share one gate bar (PG between rows 1 and 2 and between rows 3 and 4, VG between rows 2 and 3), and each stack turns into the next row on a metal-1 bridge across that bar. ML, MR and Td's drain are in row 1, N and OUT in row 4. The switches stand in a column right of the rows, the p switch with a small VDD tap in one n-well beside row 1, 0.795 µm from the thick-oxide region.

.. list-table::
   :header-rows: 1
   :widths: 8 54 14 12

   * - Attempt
     - Layout
     - Area (µm²)
     - Gate density
   * - 1
     - four upright rows, 0.2 µm apart, full-width ground strip
     - 193.03
     - 11.4 %
   * - 2
     - ground strip shortened by its implant overhang, 0.14 µm under the rows
     - 189.63
     - 11.6 %
   * - 3
     - row 2 lowered past the p switch
     - 186.96
     - 11.8 %
   * - 4
     - rows 0.19 µm apart
     - 186.07
     - 11.8 %
   * - 5
     - rows 0.14 µm apart (0.10 µm fails met1.2)
     - 181.62
     - 12.1 %
   * - 6
     - gate pads at one end of each bar, rows 0.02 µm apart (0 fails li.3)
     - 170.92
     - 12.9 %
   * - 7
     - alternate rows flipped, sharing their facing gate bars
     - 140.63
     - 15.6 %

The gate area is 22.01 µm². hres_half_area (120 µm²) is missed and stays in signoff/pending. 56 fingers need four rows at this pitch, each 0.97 µm tall by the gate-contact rules. A three-row plan with unequal rows was estimated at about 128 µm² and not drawn.

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Patch, applied to a copy
     - Fails
   * - centre_device_open
     - tests/faults/centre_device_open.patch erases the diffusion contacts of Td's drain strip in row 1
     - lvs of rnet16_hres_half, and hres_r0
   * - hres_missized
     - tests/faults/hres_missized.patch draws the eight fingers of the left pass device 0.5 µm wide in the layout only
     - lvs of rnet16_hres_half

All three entries were caught in the sign-off run (faults 5 of 5 with the two ROM entries).

ROM rnet16_rom
--------------

Circuit
~~~~~~~

The node ROM holds four bits, and its latch outputs CODE0 to CODE3 are the node's code lines, bit 0 for the smallest leg. Each bit is a bit line BL with a precharge device, a pull-down and a latch. The latch is BL itself, with an inverter that drives CODE from BL and a keeper that drives BL back from CODE. The keeper's n-channel side has a clock device in series whose gate is PRE_N, so the keeper cannot hold BL low while PRE_N is low.

A read cycle has two steps. With PRE_N low the precharge device pulls BL to VDD, and CODE falls to 0, because nothing holds BL low against it. With READ high the pull-down of the bit conducts. It reaches BL only through the programming contact, which is a metal-1 contact (mcon) between its raised drain D and BL. A bit with the contact pulls BL low against the keeper's p-channel device, so CODE rises to 1. A bit without it leaves BL and CODE as the precharge set them. After the cycle PRE_N is high and READ low, both devices are off, and the latch holds the bit on leakage alone. A contact stores a 1, and a 1 turns its leg on.

.. list-table::
   :header-rows: 1
   :widths: 20 18 12 12 38

   * - Device
     - Kind
     - W/L (µm)
     - Gate
     - Between
   * - precharge
     - pfet_01v8_lvt
     - 0.42/2
     - PRE_N
     - VDD and BL
   * - keeper, p side
     - pfet_01v8_lvt
     - 0.42/2
     - CODE
     - VDD and BL
   * - inverter, p side
     - pfet_01v8_lvt
     - 0.42/2
     - BL
     - VDD and CODE
   * - inverter, n side
     - nfet_01v8_lvt
     - 0.42/0.35
     - BL
     - CODE and VSS
   * - keeper, n side
     - nfet_01v8_lvt
     - 0.42/0.35
     - CODE
     - BL and the clock device
   * - keeper clock
     - nfet_01v8_lvt
     - 0.42/0.35
     - PRE_N
     - keeper and VSS
   * - pull-down (rom_bit)
     - nfet_01v8_lvt
     - 0.42/0.4
     - READ
     - D and VSS

Each p-channel device can sit off with the full supply across it, the precharge and keeper devices while a 1 is held and the inverter's while a 0 is held. Their length of 2 µm is above the 1 µm that leakage asks for, and it keeps four stored ones under the rom_current row of 35 nA at fs_hot. Eight devices are then off. The off-leakage table of *rnet16 architecture* (section Node) gives 1.60 nA for each at fs_hot and 1.14 V, so the hand estimate is 12.77 nA, against 12.78 nA from the bench at fs_hot, 85 °C and 1.14 V. At ff_hot the estimate is 8 × 0.578 = 4.62 nA against 4.71 nA. The pull-down is 0.4 µm long, not 0.35, so that its gate contact keeps 170 nm from the raised drain.

Cell pins
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground, metal-1 rails along the top and bottom edges
   * - PRE_N
     - input
     - precharge, active low, a metal-2 line at 1.65 µm across both side edges
   * - READ
     - input
     - evaluate, active high, a metal-2 line at 0.49 µm across both side edges
   * - CODE0 to CODE3
     - output
     - latch outputs, bit 0 at the left, on metal 1 at 0.485 µm
   * - BL0 to BL3
     - inner
     - bit lines, on metal 1 at 1.655 µm, the upper side of each programming contact
   * - D0 to D3
     - inner
     - raised drains of the pull-downs, on local interconnect, the lower side of each programming contact

The cell carries no code. The cell one level up draws the contact of every 1 where D and BL cross, so one layout serves every code, and the generator writes the schematic of that cell from the same table with D joined to BL for every 1.

Code tables
~~~~~~~~~~~

A code table is a file codes/NAME.csv with the header ``node,bit0,bit1,bit2,bit3`` and one row per node in order, for example ``5,1,0,1,0``, bit 0 first. A 1 is a contact. The build refuses a table that is missing, has a row too many or too few, a row of another length, a field other than 0 or 1, a node number out of order or a blank line, and it prints the file and the line and builds nothing. codes/rnet16_rom_checker.csv holds the checkerboard (bit b of node n is (n + b) mod 2) and codes/rnet16_rom_inverse.csv its inverse.

Read cycle
~~~~~~~~~~

The read timing is fixed once for every bench. PRE_N is low from 1.0 to 2.0 µs and READ is high from 3.0 to 4.0 µs, each edge taking 10 ns. PRE_N and READ must never be asserted together, because the precharge and a programmed pull-down would then conduct in series. In the rom_pattern bench every latch crossed half the supply within 12.5 ns of the start of the edge that writes it, at every corner and condition (figure slowest_write_ns, largest at ss_cold with -40 °C and 1.14 V, from ``signoff sim signoff/rnet16.toml rom_pattern`` on the extracted netlists), so each step of 1 µs has about 80 times the time it needs. The post script fails the run when a latch crosses half the supply towards its bit before the edge that writes it, because such a latch would read right without having been written by the read cycle.

Test arrays and figures
~~~~~~~~~~~~~~~~~~~~~~~

rnet16_rom_checker and rnet16_rom_inverse are 16 node ROMs side by side at the node pitch, with the contacts of their tables. Both pass DRC, LVS and extraction in the sign-off run, and LVS compares their contents because the schematic comes from the same table. The bench rom_pattern (benches/rom_pattern.sp, generated by ``python3 -m punchgrid.rom deck`` from the two tables) runs one read cycle on both arrays and on two single node ROMs, one with all four contacts and one with none. Every latch output starts at the complement of its table bit by an initial condition, and the script ``python3 -m punchgrid.rom post`` fails the run unless every latch is at that complement at 0.9 µs, before the precharge. It reads every latch at 9 µs, where a 1 must be at least 0.9 VDD and a 0 at most 0.1 VDD, and counts the bits that differ from the tables as read_errors. The supply current of each single ROM is averaged from 9 to 10 µs, and rom_current_na is the larger of the two.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - Limit
     - Result
     - Worst condition
   * - rom_pattern
     - 0 wrong bits
     - 0 at all 20 conditions
     - none
   * - rom_current
     - at most 35 nA
     - 13.05 nA
     - fs_hot, 85 °C, 1.26 V
   * - rom_area
     - at most 80 µm²
     - 64.75 µm²
     -

The figures come from the sign-off run on the extracted netlists, at the five corners with the temperatures -40 and 85 °C and the supplies 1.14 and 1.26 V. The single ROM with four contacts draws the larger current at every condition, and at the cold conditions both draw under 0.03 nA.

Layout
~~~~~~

The ROM is drawn at the node pitch of 29.7 µm and is 2.18 µm tall, 64.75 µm², with 12.5 µm² of gate (19 %). It is laid out like a standard-cell row. The n-channel devices lie in one row and the p-channel devices in one n-well above them, and the gates that the two rows share join across the gap in poly, like those of an inverter.

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Row, from the bottom
     - Contents
     - Height (µm)
   * - VSS rail
     - metal 1, over the ends of the source strips
     - 0 to 0.23
   * - n-channel row
     - per bit from the outside in, the inverter, the pull-down (rom_bit) and the keeper with its clock device, with CODE on metal 1 above it
     - 0.2 to 0.62
   * - contact row
     - every poly contact, with the mcon and via1 that take PRE_N and READ up to metal 2
     - 0.89 to 1.06
   * - p-channel row
     - one diffusion for each pair of bits (CODE, VDD, BL, VDD, BL, VDD, CODE) with the two precharge gates on one poly contact under the middle strip, and BL on metal 1 above it
     - 1.45 to 1.87
   * - VDD rail
     - metal 1 and the top of the n-well
     - 1.91 to 2.18

An n-well tap and a substrate tap stand between the two pairs of bits, so no diffusion is more than 15 µm from a tap of the cell. The raised drain of each pull-down runs on local interconnect up under its bit line, where the contact site is. The example cell rom_bit_example holds two rom_bit primitives on one bit line in a substrate ring, the left one with its contact and the right one without, and it passes DRC and LVS in the sign-off run.

Planted fault
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Patch, applied to a copy
     - Fails
   * - rom_contact_moved
     - tests/faults/rom_contact_moved.patch draws the contact of bit 1 of node 0 of rnet16_rom_checker on bit 0, in the layout only
     - lvs of rnet16_rom_checker, and rom_pattern, where node 0 reads 1001 for 0101

Input stage rnet16_input_stage (design study)
---------------------------------------------

The input stage is not built yet. This release holds a schematic of it for design studies, which the build writes to build/spice/rnet16_input_stage.spice and which has no layout. Its study benches run with ``signoff sim signoff/studies.toml BENCH``, on the extracted rnet16_bias and the schematic of the stage, and no row judges them.

Circuit of the study
~~~~~~~~~~~~~~~~~~~~

The stage is a folded cascode with a native pair (nfet_03v3_nvt, four fingers of 5/0.9 µm a side) from S to N. Its tail T has the unit leg and the legs of 2, 4, 8 and 16 units on the IREFG line, each switched leg behind an nfet_01v8_lvt switch of 0.42/1.2 µm on its drain side, so that I_G is 1 + 2·code units, bit 0 the smallest leg. A unit is nfet_01v8_lvt 0.42/1.2 µm, because the kit warns of a negative Eta0 for 0.42/1 µm at ss and ff.

The fold current is held by a loop. Each fold branch ends in a sink on the code-scaled legs that carries a quarter of I_G, a quarter unit being four units in series and a half unit two. The left branch is diode-connected at its bottom node D1, which is the gate of both PMOS sources (pfet_01v8_lvt, 0.42/48 µm as eight fingers of 0.42/6 µm) and of both cascodes (0.42/6 µm as two fingers). The sources therefore follow the code through their gate voltage and always carry the pair current plus the sink current, and the fold current in each branch equals its sink current whatever the mismatch of the legs. The tail and both sinks are drawn as four rows of units that interleave their legs.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Bench
     - Code
     - Result over the five corners
   * - headroom_input_small
     - 0
     - abs(N − S) at most 3.50 mV (fs_hot); smallest margin 31.10 mV (tt), 29.06 mV (ss_cold), 20.97 mV (sf_cold), -4.18 mV (ff_hot) and -74.13 mV (fs_hot), where the left cascode runs with VDS under 4 U_T
   * - headroom_input_large
     - 15
     - abs(N − S) 0.82 to 2.15 mV, and 13.24 mV at sf_cold; smallest margin -173.32 to -257.69 mV, the PMOS sources in strong inversion with 0.42 to 0.62 V of overdrive against 0.28 to 0.42 V across them
   * - code_sweep
     - 0 to 15
     - g_ratio 26.05 (tt), 26.25 (ss_cold), 25.09 (ff_hot), 16.70 (sf_cold) and 26.00 (fs_hot); g_weight_error_pct 15.31 to 46.14

G(0) is 23.97 nS at tt. I_G/(2·n·U_T) with n = 1.3 gives 18.6 nS for a unit of 1.25 nA and 24.9 nS for the 1.67 nA that the IREFG diode gives a unit (section Bias cell rnet16_bias). The code_sweep bench steps S by ±10 mV with N held at 0.30 V, and its script punchgrid/code_sweep.py reduces G at the 16 codes to g_ratio and g_weight_error_pct.

Fold sources against the code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fold sources carry the pair current at least, which spans 31:1 over the codes. Their leakage at VSG = 0 at fs_hot must stay under a tenth of their current at code 0, and at code 15 they must keep VSD at least their overdrive plus 50 mV. Both leakage and drive scale with W/L, so the overdrive at code 15 follows from the leakage rule alone, as Vov² ≥ 310·I_leak/(β/2) per unit of W/L, whatever the width, length or reference current. For pfet_01v8_lvt at fs_hot this is about 0.44 V, so the sources need about 0.49 V across them, while the pair, whose common source sits 0.13 V above N = 0.40 V, leaves at most 0.49 V at 1.14 V. The study sources of 0.42/48 µm leak 52 pA against the 94 pA that the rule allows, and the large code puts them at 0.42 to 0.62 V of overdrive.

Three schematic attempts, run outside the repository with the same benches, missed the headroom rows. The first is the study circuit above. The second took pfet_01v8 of standard threshold for the sources and cascodes, which leak about 1 pA, but at sf_cold and code 15 their VSG of about 1 V pulled D1 to 0.05 V and N − S reached 20.7 mV. The third biased the cascodes from D1 through an nfet_01v8_lvt source follower, which leaves the left cascode VDS = VSG(cascode) − VGS(follower), negative at fs_hot and code 0, and turned the follower off at the cold corners at code 15. The code-0 offset of any of them also grows with the ratio of source current to pair current, because the sources' mismatch enters it in full in weak inversion.

Open items
----------

The area rows follower_area (466.32 µm² against 300 µm²) and hres_half_area (140.63 µm² against 120 µm²) are missed, and so is the follower's tail-loop row follower_tail_overshoot (27.40 % against 20 % at ss_cold, section Tail loop). The node area row stays open until rnet16_node is drawn, and the follower, the resistor half and the ROM take 671.70 µm² of its 900 µm² before the input stage. The row rom_read waits for rnet16 and its rom bench. The input stage exists as a schematic study only (section Input stage rnet16_input_stage (design study)). The stretch rows hres_linearity_incremental (22.17 %), hres_linearity_mismatch (15.66 %) and follower_offset (3.07 mV) are missed. The range of IREFF in which every follower row holds is not measured yet. The open rows are listed in signoff/pending.
