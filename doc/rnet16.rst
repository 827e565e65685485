rnet16
======

rnet16 is a one-dimensional resistive smoothing network of 16 nodes on sky130A, supplied from 1.2 V. Every node drives its input S onto the node net N through a transconductance stage of conductance G, joins its two neighbours through transistor resistors R, and buffers N to its output through a unity-gain follower. Each output is a local average of the inputs over a characteristic length of L = 1/sqrt(R·G) nodes (*Design and Test of an Optically Configurable Resistive Network*, section 1.2.2). A 4-bit code per node, held in a contact-programmed ROM, switches the legs of the node's bias mirrors and so sets G node by node.

This release contains the follower rnet16_follower, the horizontal-resistor half rnet16_hres_half, the bias cell rnet16_bias, which holds the bias of both, and the node ROM rnet16_rom with its two test arrays. The input stage, the bias mirrors, the node and the network are not built yet.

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
   * - IREFR
     - input
     - reference current of the horizontal resistors, 100 nA, copied 1:1 into every node
   * - IREFG
     - input
     - reference current of the transconductance stages, 40 nA, divided 32:1 into a unit of 1.25 nA in every node
   * - IREFF
     - input
     - reference current of the followers, 80 nA, which sets the follower bias of every node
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
     - met, 6.56 % worst at sf_cold
   * - hres_linearity_incremental (stretch)
     - hres.r_inc_dev_pct
     - at most 10 %
     - the same with the incremental dV/dI
     - missed, 22.28 % at sf_cold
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
     - open, because rnet16_node has no layout yet. The follower, the resistor half and the ROM take 893.32 µm² of it.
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
     - met, 1.029 mV worst at fs_hot
   * - follower_margin
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - smallest VDS margin of any device of the follower and the bias cell over the same sweep
     - met, 21.49 mV worst at ss_cold
   * - follower_margin_ff_low_supply
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - the same margin at ff, 85 °C and 1.14 V (the ff_hot corner with vdd = 1.14)
     - met, 39.91 mV
   * - follower_offset_budget
     - offset_follower.offset_mv
     - sigma at most 3.3 mV
     - OUT − N of the follower on the bias cell at N = 0.30 V, 30 mismatch samples at tt
     - met, sigma 2.36 mV
   * - follower_offset (stretch)
     - offset_follower.offset_mv
     - sigma at most 2.5 mV
     - the same
     - met, sigma 2.36 mV, while the hand estimate of section Offset gives 2.54 mV
   * - follower_area
     - rnet16_follower.area_um2
     - at most 300 µm²
     - bounding box of the follower cell
     - missed, 562.01 µm² (section Layout)
   * - follower_fold
     - fold_follower.fold_min_pct
     - at least 25 %
     - least current in the F1 and F2 cascodes over its nominal 10 nA, N from 0.20 to 0.40 V
     - met, 86.54 % worst at sf_cold
   * - follower_fold_mismatch
     - fold_follower.fold_min_pct
     - at least 25 % in every sample
     - the same in 30 mismatch samples at tt and at sf_cold
     - met, 52.07 % worst (sf_cold, sample 21)
   * - follower_overshoot
     - step_follower.overshoot_pct
     - at most 10 %
     - overshoot of OUT for a 50 mV step on N from 0.20, 0.30 and 0.35 V, 1 pF on OUT
     - met, 3.39 % worst at sf_cold
   * - hres_r0
     - hres.r0_mohm
     - 1 to 4 MΩ
     - small-signal resistance of two halves at V = 0, which sets the averaging range with the input stage's G
     - met, 1.87 to 2.35 MΩ
   * - hres_off_share
     - hres.hoff_share_pct
     - at most 1 %
     - resistor current at ±50 mV with HOFF asserted over the current without it
     - met, 0.02 % worst at ff_hot
   * - hres_amp_tracking
     - headroom_hres.amp_tracking_mv
     - at most 5 mV
     - worst abs(X − N) of the resistor's bias amplifier, N from 0.20 to 0.40 V
     - met, 3.74 mV worst at sf_cold
   * - hres_amp_margin
     - headroom_hres.min_margin_mv
     - at least 0 mV
     - smallest VDS margin of the bias amplifier and the bias cell over the same sweep, the pass devices and Td aside
     - met, 13.91 mV worst at fs_hot
   * - hres_half_area
     - rnet16_hres_half.area_um2
     - at most 120 µm²
     - bounding box of the resistor half
     - missed, 266.56 µm² (section Resistor half)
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

rnet16_bias sits once at the left end of the row and holds every diode of the block's bias, so that a node holds only output legs on the global gate lines. This release holds the lines of the follower, the resistor half and the input stage.

IREFF enters a diode of eight units of nfet_01v8_lvt 2/2 µm, whose gate and drain is the line IREFF, so every unit on that line carries 10 nA. Five strings of two such units in series, on the same gate, sink 25 nA from a PMOS diode of pfet_01v8_lvt 0.84/20 µm (four fingers of 0.84/5 µm in series), whose gate and drain is the line VBP. The follower's current sources are the same device as that diode, so each carries 25 nA, and its tail is three units, 30 nA. The sink is drawn as strings of two units, because its mismatch against the IREFF diode set most of the spread of the follower's fold current (section Offset). IREFR enters a diode of nfet_01v8_lvt 1/2 µm, the device of the resistor half's tail, so each half's tail carries 100 nA. A switch of nfet_01v8_lvt 0.42/0.5 µm pulls the IREFR line to VSS when HOFF is high, and the reference current then flows into that switch. IREFG enters a diode of nfet_01v8_lvt with the gate length of the input stage's unit legs (1.2 µm), drawn as eight fingers of 1.68/1.2 µm, whose gate and drain is the line IREFG. Its width is that of 32 units, but its 1.68 µm fingers give a unit leg of 0.42/1.2 µm 1.67 nA at tt instead of 1.25 nA, because the narrow legs have the lower threshold (a schematic operating point of one leg on this diode, run outside the repository). The diode is to be redrawn from 0.42 µm fingers with the input stage's layout. The cell's devices are drawn at the size their function needs. A mismatch between a node's legs and these diodes changes the node's currents by a few percent, but it is common to both sides of each pair and so never enters an offset.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground, on metal-1 rails at the cell's edges at the heights of the follower's and the resistor half's rails
   * - IREFF
     - input
     - 80 nA into the diode, at 0.330 V at tt, and the line to the followers' tails
   * - VBP
     - output
     - gate line of the followers' current sources and cascodes, at 0.601 V below VDD at tt
   * - IREFR
     - input
     - 100 nA into the diode, at 0.451 V at tt, and the line to the resistor halves' tails
   * - HOFF
     - input
     - resistor off, active high, which grounds the IREFR line
   * - IREFG
     - input
     - 40 nA into the diode, and the gate line of the input stage's legs, 1.0 µm above the resistor half's ground rail

The voltages are those of a schematic operating point at tt with N = 0.30 V (``signoff sim signoff/studies.toml gm_follower --schematic --corner tt``). Its bounding box is 822.73 µm² in the sign-off run, about 25.7 µm wide and 32 µm tall, and it passes DRC, LVS and extraction in the sign-off run. Its lower part lies at the follower's heights, its middle part at the resistor half's and its top part holds the IREFG diode above the resistor half's ground rail, because the node stacks the resistor half on top of the follower and the input stage on top of the resistor half.

Follower rnet16_follower
------------------------

Circuit
~~~~~~~

The follower is a folded-cascode amplifier with a native NMOS input pair in unity-gain connection from N to OUT. The pair's tail T is a leg on the IREFF line, and its drains F1 and F2 are the fold nodes. Each fold node is held by a PMOS current source on the VBP line, and a PMOS cascode carries the difference current down to the NMOS mirror. The mirror's diode side is D1 and its output is OUT, which is also the gate of the feedback pair device. The cascodes share the gate line VBP with the sources, so each fold node sits one cascode VSG above VBP, and the VSD of a source is its own VSG less that of its cascode. The circuit is that of the first release, with the diodes and the reference mirror in rnet16_bias. Each source carries 25 nA against 15 nA in each pair device, so each side folds 10 nA, and each mirror device is two rows of 0.84/8 µm in series (section Offset).

.. list-table::
   :header-rows: 1
   :widths: 26 18 14 12 12 18

   * - Device
     - Model
     - Finger W/L (µm)
     - Fingers
     - In series
     - Current at tt (nA)
   * - input pair, N side
     - nfet_03v3_nvt
     - 10/0.9
     - 6
     - 1
     - 15.59
   * - current sources, each
     - pfet_01v8_lvt
     - 0.84/5
     - 1
     - 4
     - 26.76
   * - cascodes, each
     - pfet_01v8_lvt
     - 0.75/0.5
     - 1
     - 2
     - 11.16 on F1
   * - mirror, D1 and OUT side
     - nfet_01v8_lvt
     - 0.84/8
     - 1
     - 2
     - 11.16 on D1
   * - tail
     - nfet_01v8_lvt
     - 2/2
     - 3
     - 1
     - about 31.2, twice a pair side

The currents are those of a schematic operating point at tt with N = 0.30 V (``signoff sim signoff/studies.toml gm_follower --schematic --corner tt``). Every row of devices has a dummy at each end. The dummies of the long-channel rows (sources, mirror and tail) are 0.5 µm long, because they only complete the edges of their row.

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
     - follows N, loaded by 1 pF in the benches
   * - IREFF
     - input
     - tail gate line from rnet16_bias
   * - VBP
     - input
     - source and cascode gate line from rnet16_bias

Figures
~~~~~~~

Every figure below is from the sign-off run on the extracted netlists, with one rnet16_bias feeding one rnet16_follower, 80 nA into IREFF and 100 nA into IREFR. The limiting device is the one that the headroom bench's post script names in the post.log of each corner. The supply current is the current of the supply source, which feeds both references, the bias cell's VBP branch and the follower, and the table gives its largest value over the input sweep, over which it changes by at most 0.02 nA.

.. list-table::
   :header-rows: 1
   :widths: 12 12 11 47 18

   * - Corner
     - OUT − N worst (mV)
     - Margin (mV)
     - Limiting device
     - Supply current (nA)
   * - tt
     - 0.830
     - 33.07
     - current source on F1 (4 in series, VDD to F1) at N = 0.20 V, VSD 273.9 mV, 190.8 mV above threshold, needs 240.8 mV
     - 260.54
   * - ss_cold
     - 0.921
     - 21.49
     - current source on F1 at N = 0.20 V, VSD 216.7 mV, needs 195.2 mV
     - 253.44
   * - ff_hot
     - 0.747
     - 40.41
     - current source on F1 at N = 0.20 V, VSD 323.2 mV, needs 282.8 mV
     - 265.85
   * - sf_cold
     - 0.713
     - 29.55
     - current source on F1 at N = 0.20 V, VSD 211.8 mV, needs 182.2 mV
     - 254.10
   * - fs_hot
     - 1.029
     - 27.80
     - current source on F1 at N = 0.20 V, VSD 328.9 mV, needs 301.1 mV
     - 264.00
   * - ff_hot at 1.14 V
     - 0.783
     - 39.91
     - current source on F1 at N = 0.20 V, VSD 321.0 mV, needs 281.1 mV
     - 264.67

**Supply current.** At tt the sources carry 26.76 nA each, so the follower itself draws 53.5 nA, and the supply source's 260.54 nA leave about 27 nA for the VBP branch beside the two references. In the block the bias cell serves 16 followers, so a node's share of the follower current is 53.5 + (80 + 27)/16 = 60.2 nA at tt, which meets the follower's 60 nA of the node current in *rnet16 architecture* (section Budgets) only to the first digit. The larger fold of this release costs the 10 nA.

**Fold current.** The fold current of a side is its source current less its pair current, which is the current of its cascode. Its nominal value follows from the bias cell's ratios: a source copies the VBP diode's 25 nA, and the tail's three units carry 30 nA, so each side folds 25 − 30/2 = 10 nA. At tt with N = 0.30 V the schematic operating point gives a source 26.76 nA and a pair side 15.59 nA, and 26.76 − 15.59 = 11.17 nA against 11.16 nA in the F1 cascode. The fold bench fold_follower reports the least cascode current over both sides and 11 inputs as a share of 10 nA. With mismatch it fell to 52.07 % in one of the 30 samples at sf_cold (sample 21), and to 47.71 % in 300 samples at sf_cold (``signoff sim signoff/rnet16.toml fold_follower --corner sf_cold --samples 300 -j 3 --out build/signoff/fold300b``, sigma 13.9 %).

The previous release folded 5 nA from a sink of two plain units. On a new draw of its 30 samples, after the IREFR diode had been added to the bias cell, it fell to 5.86 % at sf_cold, and 300 samples at sf_cold (``signoff sim signoff/rnet16.toml fold_follower --corner sf_cold --samples 300 -j 4 --out build/signoff/fold300`` on that release) put 26 of them below 25 %, one at 0 %. A scratch schematic study with mismatch in one group of devices at a time, whose scripts were not kept, put the largest part of that spread in the bias cell's sink and IREFF diode, then in the tail and the VBP diode, and the least in the sources. The sink is now five strings of two units, and the fold is twice as large.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 14 14

   * - Corner
     - Fold least (%)
     - Where
     - Overshoot (%)
     - Settling (µs)
   * - tt
     - 106.66
     - F2 side at N = 0.40 V, 10.67 nA
     - 0.27
     - 6.23
   * - ss_cold
     - 91.35
     - F2 side at N = 0.40 V
     - 2.74
     - 7.35
   * - ff_hot
     - 118.66
     - F1 side at N = 0.40 V
     - 0
     - 7.59
   * - sf_cold
     - 86.54
     - F2 side at N = 0.40 V
     - 3.39
     - 7.61
   * - fs_hot
     - 118.22
     - F2 side at N = 0.40 V
     - 0
     - 7.87

**Step response.** The step bench step_follower applies a 50 mV step on N from 0.20, 0.30 and 0.35 V with 1 pF on OUT and reports the worst overshoot over its final value and the worst time from the step until OUT stays within 1 mV of its final value. A single pole of the 1 pF load over the gm of one pair side, 0.532 µS at 0.30 V in the gm study above, gives 1 pF/0.532 µS = 1.88 µs. A straight-line fit of ln(final − OUT) between 5 and 0.5 mV from the final value of the step from 0.30 V gives 1.40 µs on the schematic (``signoff sim signoff/rnet16.toml step_follower --corner tt --schematic --samples 0 --out build/signoff/step_tt``) and 0.82 µs on the extracted netlists (the same command without ``--schematic``, ``--out build/signoff/step_tt_ext``). The fits were made outside the repository on step.txt of each run. The single pole is the figure that is off. Its gm at the step's operating point is close to right, but the follower has a second pole on the mirror side of the fold, at D1, which makes the closed loop settle faster than the loop's unity-gain frequency. The 1.40 µs is no pole either, because the tail of the 50 mV step still holds two closed-loop modes.

The study bench poles_follower (benches/poles_follower.sp) holds the follower at N = 0.25, 0.30, 0.35 and 0.40 V. At each level it takes the gm of the N side from a copy of the pair held at the operating point and swept by ±0.5 mV on its gate, reads the loop gain as A = H/(1 − H) from the closed-loop gain H of an ac run, and applies a 1 mV step to N. The gm over ω·|A| at 10 kHz gives the capacitance on OUT. The closed-loop poles are a matrix-pencil fit of three exponentials to the deck's 1 mV step from 0.3 to 20 µs after the step (poles.txt in the run folder), made outside the repository. The runs were ``signoff sim signoff/studies.toml poles_follower --corner tt --schematic --samples 0 --out build/signoff/poles_sch`` and the same command without ``--schematic`` (``--out build/signoff/poles_ext``).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - At N = 0.35 V, tt
     - Schematic
     - Extracted
   * - gm of one pair side (nS)
     - 540.6
     - 540.6
   * - Capacitance on OUT (pF)
     - 1.16
     - 1.19
   * - Unity-gain frequency of the loop (kHz)
     - 71.9
     - 69.6
   * - 1/ω_u (µs)
     - 2.21
     - 2.29
   * - Phase margin (degrees)
     - 80.9
     - 77.5
   * - Closed-loop poles (Mrad/s)
     - −0.638 and −1.430
     - −0.840 ± 0.210j
   * - Slowest decay of the closed loop (µs)
     - 1.57
     - 1.19
   * - Tail of the 1 mV step, 10 % to 1 % (µs)
     - 1.58
     - 1.23

The gm at the step's operating point explains little. One pair side gives 540.6 nS at 0.35 V against 532.45 nS at 0.30 V, which is the gm study's value, so the single pole moves from 1.88 to 1.85 µs. The capacitance on OUT is 1.16 pF on the schematic and 1.19 pF extracted rather than 1 pF, so the loop's unity-gain frequency ω_u corresponds to 2.21 and 2.29 µs.

For a loop with a second pole p2 the closed-loop poles are the roots of s² + p2·s + p2·ω_u = 0, so their sum is p2 and their product over their sum is ω_u. The fitted poles give ω_u = 0.441 Mrad/s on the schematic and 0.446 Mrad/s extracted, within 3 % of the unity-gain frequencies of the ac run (0.452 and 0.438 Mrad/s), and p2 = 2.07 and 1.68 Mrad/s, which is 4.7 and 3.8 times ω_u. On the schematic p2 lies above 4·ω_u, so the roots are real, and the slower one decays with 1.57 µs against the 2.21 µs of ω_u. Extracted, p2 lies below 4·ω_u, so the roots are complex and the response decays at p2/2, with 1.19 µs against 2.29 µs. The fold current sets the gm at D1, so by this reasoning the previous release, with half the fold current, had a lower p2. It was not simulated again for this study.

The deck adds 20 fF to one inner net at a time and repeats the 1 mV step at 0.35 V (probes.txt in the run folder). With the capacitor on D1, F1, F2 and T in turn, the fitted slow pole on the schematic moves from 0.638 to 0.712, 0.676, 0.656 and 0.641 Mrad/s, because a lower p2 brings the two real roots together. Extracted, the sum of the complex pair, which is p2, falls from 1.68 to 1.52, 1.59, 1.68 and 1.67 Mrad/s. The second pole is therefore set on the mirror side of the fold, mostly at the mirror diode D1 and in part at the fold node F1. The deck's tail figures for these runs (tail_us_35_d1 and the like) come from two points of the response and do not separate the modes of a complex pair.

The 50 mV step reaches the same poles. A fit of three exponentials to its tail from 5 mV on, outside the repository on step.txt of the schematic run, gives the slow pole at 0.638 Mrad/s with a faster mode near 1.5 Mrad/s of the same sign, and a straight line through their sum is steeper than the slow pole alone. A line through 2 to 0.2 mV gives 1.47 µs. Extracted, the complex poles make OUT overshoot its final value by 0.15 % in the step from 0.30 V and by 0.27 % in the step from 0.35 V, so ln(final − OUT) is not a straight line and the 0.82 µs of the line fit has no meaning as a time constant. The fit of three exponentials to the extracted tail gives −0.834 ± 0.187j Mrad/s. At sf_cold and ss_cold the same deck on the extracted netlists (``--corner sf_cold``, ``--corner ss_cold``) gives closed-loop poles at −0.821 ± 0.460j and −0.823 ± 0.437j Mrad/s at 0.35 V, with a phase margin of 75.1 and 75.2 degrees, which goes with the larger overshoot at the cold corners.

ngspice's pole-zero analysis was tried in an early form of the deck and returned several hundred poles, many of them near the origin and some with a positive real part, so its result is not used. An open loop broken at the feedback gate was not run, because that gate lies inside the follower cell. A = H/(1 − H) also holds the capacitive path from N to OUT, which turns the phase of A back above about 300 kHz, so the deck reads the loop gain only up to its unity-gain frequency. Settling to 1 mV from a 50 mV step takes ln(50) = 3.9 time constants, 4.7 µs with the extracted 1.19 µs, against 5.81 to 6.23 µs in the sign-off run at tt. No limit is given for the settling time, so it is printed as a figure only.

Offset
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Sigma of OUT − N (mV)
     - Run
   * - 30 mismatch samples at tt, seeds 1 to 30
     - 2.36
     - sign-off run, row follower_offset_budget
   * - 100 mismatch samples at tt, seed 7001
     - 2.24
     - ``signoff sim signoff/rnet16.toml offset_follower --samples 100 --seed 7001 -j 3 --out build/signoff/draw7001``
   * - Pelgrom hand estimate
     - 2.54
     - below

**Hand estimate.** OUT − N is the threshold difference of the pair plus the threshold differences of the current sources and of the mirror, each referred to the input by its transconductance over that of a pair side. For one device, sigma_VT = A/sqrt(W·L) is taken with the drawn W and L of the whole stack and the kit's coefficients A. The transconductances come from ``signoff sim signoff/studies.toml gm_follower --schematic --corner tt --out build/signoff/gm2`` (benches/gm_follower.sp, one bias cell feeding one follower at N = 0.30 V). The pair value is the sum of the six fingers of one side. The source and mirror values are the change of drain current of a copy of one stack, held at the operating point by voltage sources, for a gate step of ±0.5 mV, because the gm of fingers in series do not add.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 12 12 14 16

   * - Device
     - Stack W/L (µm)
     - A (mV·µm)
     - sigma_VT (mV)
     - gm (nS)
     - gm / gm pair
     - Input-referred (mV)
   * - input pair
     - 60/0.9
     - 8.2
     - 1.116
     - 532.4
     - 1
     - 1.116
   * - current source
     - 0.84/20
     - 10.9
     - 2.659
     - 246.9
     - 0.464
     - 1.233
   * - mirror
     - 0.84/16
     - 5.5
     - 1.500
     - 241.3
     - 0.453
     - 0.680

.. math::

   \sigma_{OUT-N} = \sqrt{2\,(1.116^2 + 1.233^2 + 0.680^2)}\ \text{mV} = 2.54\ \text{mV}

The factor 2 counts the two devices of each matched pair. The 30 samples of the sign-off run gave 2.36 mV, 7 % below the hand estimate, and the 100 samples with seed 7001 gave 2.24 mV. The draw of the 30 samples changed when the IREFG diode was added to the bias cell, and the previous release's draw of the same follower gave 1.81 mV. For 30 samples the true sigma lies between 0.80 and 1.34 times the sample sigma with 95 % confidence, 1.89 to 3.16 mV here, which holds the hand estimate. The pair holds 39 % of the variance, the sources 47 % and the mirror 14 %. The budget of 3.3 mV is 30 % above the hand estimate, which covers the spread of a 30-sample estimate, while the stretch row of 2.5 mV is met by the two draws, by 0.14 mV on the 30 samples, but not by the hand estimate.

The sizes were set by this estimate and by the fold current. In the previous release (pair of 30/0.9 µm a side, mirror of 0.42/8 µm, 20 nA in each source) the hand estimate was 2.95 mV, and after the IREFR diode had been added to the bias cell its 30 samples gave 3.55 mV, over the budget. 300 samples of that release gave 3.10 mV (``signoff sim signoff/rnet16.toml offset_follower --corner tt --samples 300 -j 3 --out build/signoff/off300``). Doubling the fold current raises the gm of the sources and of the mirror against that of the pair, so the pair was doubled to 60/0.9 µm a side and each mirror device made two rows of 0.84/8 µm.

Layout
~~~~~~

The follower is drawn at the node pitch of 29.7 µm and is 18.72 µm tall, so it covers 562.01 µm², the bounding box that the lvs check of the sign-off run reports as rnet16_follower.area_um2. In the same run it passes DRC, LVS and extraction. The node of *rnet16 architecture* stacks its parts across this pitch, and 900 µm² at 29.7 µm leaves a node 30.3 µm tall.

The floorplan is stated as rows of parts, and one placer (punchgrid/floorplan.py) stacks them and gives every part its position. A row of devices is one diffusion with a dummy at each end, drawn by the primitive library from the kit's device generators.

.. list-table::
   :header-rows: 1
   :widths: 30 36 17 17

   * - Row, from the bottom
     - Parts, from the left
     - Height (µm)
     - Width (µm)
   * - VSS rail
     - substrate tap strip
     - 0.32
     - 29.70
   * - pair and column
     - native pair, 12 fingers ABBA in its thick-oxide island, and beside it a column of the tail (3 fingers), the two rows of the mirror's OUT side and the two rows of its D1 side
     - 12.66
     - 17.81 and 11.02
   * - first source row
     - current source on F1, 4 fingers in series, and the F1 cascode
     - 1.80
     - 23.89 and 4.31
   * - second source row
     - the F2 cascode, and the current source on F2, drawn with its drain at the left
     - 1.80
     - 4.31 and 23.89
   * - VDD rail
     - n-well tap strip
     - 0.68
     - 29.70

The rows are 0.3 to 0.78 µm apart. One n-well covers both source rows, the cascodes and the VDD rail. The cell routes vertically on metal 2 and horizontally on metal 3 over the devices, so it needs no routing channel, and the primitives use local interconnect and metal 1 inside. The lines IREFF (2.0 µm) and VBP (9.3 µm) run on metal 3 across the whole cell at fixed heights, and the rails on metal 1 at its top and bottom edges, so that cells of the row abut. A router (punchgrid/floorplan.py) draws each metal-2 riser from a metal-1 pin to its net's track and refuses two nets closer than the metal-2 or metal-3 spacing. The network's buses are left with metal 4 and above. The cell carries no ring. Its tap strips are what its own DRC check needs, and the node's boundary ring will take their place.

.. list-table::
   :header-rows: 1
   :widths: 8 44 14 12 12

   * - Attempt
     - Layout
     - Area (µm²)
     - Gate (µm²)
     - Gate density
   * - 1
     - first release: every group in its own ring, the VBP diode and the reference mirror in the cell, one row per device
     - 1342.8
     - 190.1
     - 14 %
   * - 2
     - bias in rnet16_bias, smaller pair, sources and mirror, rows stacked at a pitch of 24 µm with the cascodes beside the pair, tap strips instead of rings
     - 468.27
     - 107.8
     - 23 %
   * - 3
     - the same devices, the tail and the mirror in a column beside the pair and a cascode at the end of each source row, at a pitch of 29.7 µm
     - 416.45
     - 107.8
     - 26 %
   * - 4
     - pair of 60/0.9 µm a side, each mirror device two rows of 0.84/8 µm in the column, the F2 cascode at the left end of its row
     - 562.01
     - 182.0
     - 32 %

The gate areas count the active fingers without dummies (108.0 µm² pair, 33.6 µm² sources, 1.5 µm² cascodes, 26.9 µm² mirror, 12.0 µm² tail in attempt 4). The row follower_area (300 µm²) is not met. Attempt 3 was the smallest, but on a new draw of samples it missed the fold and offset rows (section Offset), so the present cell is attempt 4, and the row stays in signoff/pending with both figures. The native pair row now takes 226 µm², 40 % of the cell. At the gate density of attempt 4, 300 µm² holds 96 µm² of gate, about half of what the offset and fold rows need with this circuit.

Resistor half rnet16_hres_half
------------------------------

Circuit
~~~~~~~

The horizontal resistor between two nodes is two pass devices in series, one from each node. The right pass device of a node runs from N to MR, the left one from N to ML, and MR of one node abuts ML of its right neighbour, so the two halves of a resistor meet at the cell edge. Each pass device is eight fingers of nfet_03v3_nvt 0.42/0.9 µm in series, and its gate is at VG = N + VGS(Td). Td is the same stack of eight fingers, diode-connected, and it carries the output current of the bias amplifier. At V = 0 each pass device therefore sits at the inversion level of Td, and the resistor follows I = I_Td·tanh(V/2U_T) in weak inversion (*Design and Test of an Optically Configurable Resistive Network*, section 3.1.2). Only in moderate inversion does it stay within 10 % of its small-signal value over 50 mV, which is why Td carries 50 nA.

The bias amplifier is a symmetric OTA. Its native pair has N at the + input and X at the − input, and its tail is a leg on the IREFR line. The drain of each pair device is a PMOS diode, P1 and P2. P1 is mirrored into VG, P2 into Q, and Q is the diode of an NMOS mirror whose output is X. Td lies between VG and X, and X is the − input, so the loop holds X at N and VG at N + VGS(Td). Each branch carries half of the 100 nA tail, so Td carries 50 nA. X is not N itself, because the branch current would otherwise flow into the node. The sizes were chosen from schematic sweeps at the five corners for the VDS margins at the ends of the input range. The tail limits at N = 0.20 V at ss_cold, the pair at 0.40 V at sf_cold, and the PMOS diodes at fs_hot, where their VSG comes near 4 U_T.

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
     - N to ML and N to MR, gate VG
   * - Td
     - nfet_03v3_nvt
     - 0.42/0.9
     - 8
     - VG to X, gate VG
   * - input pair, each side
     - nfet_03v3_nvt
     - 0.55/0.9
     - 1
     - gates N and X, drains P1 and P2, source T
   * - PMOS loads and mirrors, four
     - pfet_01v8_lvt
     - 2/1.75
     - 1
     - diodes P1 and P2, outputs VG and Q
   * - NMOS mirror, two
     - nfet_01v8_lvt
     - 0.42/4
     - 1
     - diode Q, output X
   * - tail
     - nfet_01v8_lvt
     - 1/2
     - 1
     - T, gate IREFR
   * - HOFF switch
     - nfet_01v8_lvt
     - 0.42/0.5
     - 1
     - VG to VSS, gate HOFF

HOFF turns the resistor off for the calibration. The switch in the half pulls VG to VSS, and a switch of the same size in rnet16_bias pulls the IREFR line to VSS, so the tails of all halves stop. The reference source then flows into that switch.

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
     - 1.2 V, metal-1 rail over the n-well tap at the bottom edge, under the loads
   * - VSS
     - supply
     - ground and the substrate, metal-1 rail at the top edge
   * - N
     - input
     - node voltage, 0.20 to 0.40 V, on metal 3
   * - ML, MR
     - inout
     - ends of the left and right pass devices, on metal 3 at 7.2 µm at the left and right cell edges
   * - IREFR
     - input
     - tail gate line from rnet16_bias, metal 3 at 0.9 µm across the cell
   * - HOFF
     - input
     - resistor off, active high, metal 3 at 1.6 µm across the cell

X carries a label on metal in the layout, so that the benches probe it in the extracted netlist as in the schematic.

Figures
~~~~~~~

The hres bench holds two halves on one rnet16_bias, with their nodes at 0.30 V ± V/2 and a 0 V source between MR of the left half and ML of the right half. It sweeps V from −50 to +50 mV in 1 mV steps, once normally and once with HOFF at the supply, and punchgrid/hres.py turns the two sweeps into the figures. R0 is the slope over the two points next to 0 V. r_dev_pct is the largest deviation of V/I from R0, and r_inc_dev_pct that of the slope between neighbouring points. The off share is the current with HOFF asserted over the normal current at ±50 mV, the larger of both signs. The headroom bench headroom_hres holds one half on the bias cell with N swept from 0.20 to 0.40 V, gives the half its own supply source, and judges X − N and the VDS margins of the amplifier and the bias cell with the headroom script. The two pass devices and Td are left out of the margins (``--triode n:ml --triode n:mr --triode vg:x``). The pass devices run in triode by design. Td is a diode-connected native stack whose threshold is near zero, so at ff_hot its VDS = VGS lies below its overdrive plus 50 mV by construction, and the hres rows judge it instead.

.. list-table::
   :header-rows: 1
   :widths: 10 9 10 11 9 10 11 30

   * - Corner
     - R0 (MΩ)
     - V/I deviation (%)
     - dV/dI deviation (%)
     - Off share (%)
     - X − N worst (mV)
     - Supply of one half (nA)
     - Margin (mV) and limiting device
   * - tt
     - 2.18
     - 4.01
     - 13.27
     - 0.00
     - 2.93
     - 193.09 to 200.80
     - 99.45, NMOS mirror output at N = 0.20 V
   * - ss_cold
     - 2.16
     - 6.48
     - 22.11
     - 0.00
     - 3.22
     - 167.85 to 178.85
     - 25.16, tail at N = 0.20 V
   * - ff_hot
     - 1.91
     - 2.20
     - 7.25
     - 0.02
     - 2.75
     - 212.09 to 218.81
     - 73.90, PMOS diode P1
   * - sf_cold
     - 1.87
     - 6.56
     - 22.28
     - 0.00
     - 3.74
     - 182.66 to 191.19
     - 24.47, input device on N at N = 0.40 V
   * - fs_hot
     - 2.35
     - 2.71
     - 8.93
     - 0.00
     - 2.71
     - 204.46 to 211.53
     - 13.91, PMOS diode P1

hres_linearity is met at every corner, with 6.56 % at sf_cold the worst. The stretch row on the incremental deviation is missed at ss_cold and sf_cold, as the plan's second review found for this bias current.

The plan's 190 to 250 nA per half, from the second review's runs of the symmetric OTA, hold at tt, ff_hot, sf_cold and fs_hot. At ss_cold the half draws 167.85 to 178.85 nA, below the plan's 190 nA, because its PMOS mirror outputs sit at a smaller VSD than their diodes there.

R0 was also taken as the difference of two operating points at V = −1 and +1 mV on the same extracted netlist (``signoff sim signoff/studies.toml hres_r0 -j 5``, benches/hres_r0.sp). It gave 2.183, 2.164, 1.911, 1.874 and 2.354 MΩ at tt, ss_cold, ff_hot, sf_cold and fs_hot, equal to the bench's R0 to the printed digits.

For a hand value of r_dev_pct, the EKV model writes the current of each pass device as I_S·[F(q + v_D) − F(q + v_S)] with F(v) = ln²(1 + e^(v/2)), the voltages in units of U_T and q the same for the pass device and for Td. Td then gives I_Td = I_S·F(q), and the two halves in series give R0 = 2U_T/(I_S·F′(q)), so R0·I_Td/(2U_T) = F(q)/F′(q). A schematic operating point at tt (I_Td = 50.14 nA, R0 = 2.183 MΩ, U_T = 25.86 mV) gives F/F′ = 2.12, so q = 3.11 (an inversion coefficient of 3.05). Solving the two devices for the voltage of their midpoint at V = +50 mV gives a V/I deviation of 4.49 %, against 4.01 % from the bench at +50 mV. The weak-inversion formula would give 29.3 %.

Bias current range
~~~~~~~~~~~~~~~~~~

The calibration lowers IREFR. ``signoff sim signoff/rnet16.toml hres headroom_hres --at irefr=...`` was run at 3, 6.25, 12.5, 25, 50, 62.5 and 75 nA on the extracted netlists at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 12 18 20 20 30

   * - IREFR (nA)
     - R0 at tt (MΩ)
     - V/I deviation, worst (%)
     - X − N, worst (mV)
     - Margin, worst (mV)
   * - 3
     - 26.37
     - 23.97 at ss_cold
     - 8.96 at fs_hot
     - −111.7 at fs_hot
   * - 6.25
     - 16.02
     - 20.39 at ss_cold
     - 5.59 at fs_hot
     - −100.1 at fs_hot
   * - 12.5
     - 9.67
     - 17.17 at ss_cold
     - 3.97 at fs_hot
     - −82.18 at fs_hot
   * - 25
     - 5.80
     - 13.78 at ss_cold
     - 3.69 at sf_cold
     - −56.51 at fs_hot
   * - 50
     - 3.51
     - 10.08 at ss_cold
     - 3.79 at sf_cold
     - −24.00 at fs_hot
   * - 62.5
     - 3.00
     - 8.88 at ss_cold
     - 3.79 at sf_cold
     - −12.35 at fs_hot
   * - 75
     - 2.65
     - 7.92 at ss_cold
     - 3.78 at sf_cold
     - −2.43 at fs_hot
   * - 100
     - 2.18
     - 6.56 at sf_cold
     - 3.74 at sf_cold
     - 13.91 at fs_hot

The cell is specified from 12.5 to 100 nA of IREFR. Over that range X follows N within 3.97 mV at every corner, R0 rises as IREFR falls, and HOFF leaves at most 0.04 % of the current. The linearity rows hold at 100 nA only, and below about 80 nA the PMOS diodes P1 and P2 fall below 4 U_T at fs_hot and ff_hot, where the margin row is missed. Below 12.5 nA X departs from N by more than 5 mV at fs_hot. The current that the calibration of *rnet16 architecture* needs is not yet fixed and is listed as open.

Layout
~~~~~~

The half is drawn at the node pitch of 29.7 µm and is 8.85 µm tall, 266.56 µm² as the sign-off run reports it. In the same run it passes DRC, LVS and extraction.

.. list-table::
   :header-rows: 1
   :widths: 26 50 12 12

   * - Row, from the bottom
     - Parts, from the left
     - Height (µm)
     - Width (µm)
   * - VDD rail
     - n-well tap strip under the loads
     - 0.68
     - 13.82
   * - loads
     - the two PMOS mirrors P1 to VG and P2 to Q in one n-well, the NMOS mirror and the HOFF switch
     - 2.96
     - 29.45
   * - inner resistor row
     - the N ends of the three stacks (four fingers each), and the tail
     - 1.87
     - 29.31
   * - outer resistor row
     - the ML, VG and MR ends of the three stacks (four fingers each), and the native pair
     - 1.42
     - 29.42
   * - VSS rail
     - substrate tap strip
     - 0.32
     - 29.70

Each resistor row is one matched row of the primitive matched_pair in its three-device form with Td in the centre and a dummy at each end. The three devices share no source or drain net, so each has its own diffusion, with the cuts between them spaced by the thick-oxide diffusion rule. Each stack of eight fingers turns between the two rows on a metal-2 riser. The native devices lie in one thick-oxide region. VG reaches the gate bars of both rows at their ends on metal 1, and the cell routes as the follower does, vertically on metal 2 and horizontally on metal 3.

.. list-table::
   :header-rows: 1
   :widths: 8 54 14 12 12

   * - Attempt
     - Layout
     - Area (µm²)
     - Gate (µm²)
     - Gate density
   * - 1
     - pair 0.42/0.9 µm, tail 0.42/4 µm, loads 2/1.5 µm, three bands of devices
     - 245.29
     - 27.1
     - 11 %
   * - 2
     - pair 0.55/0.9 µm, tail 1/2 µm, loads 2/1.75 µm, the HOFF switch moved to the load row
     - 266.56
     - 29.6
     - 11 %

The first attempt missed the amplifier's margin row at ss_cold (−45.56 mV, the tail at N = 0.20 V) and at ff_hot, so its devices were resized. The row hres_half_area (120 µm²) is not met, and it stays in signoff/pending with 266.56 µm². Three bands are needed. The stacks of Td and the pass devices need two rows of 18.19 µm, because 24 fingers of 0.9 µm and their cuts would be 32.5 µm long in one row, and the four PMOS loads do not fit beside them in the 11 µm that remains. Three bands with their rails take 8.85 µm at this pitch, and the fingers of 0.42 µm width carry little gate in their rows.

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Patch, applied to a copy
     - Fails
   * - centre_device_open
     - tests/faults/centre_device_open.patch erases the diffusion contacts of Td's drain strip in the outer resistor row
     - lvs of rnet16_hres_half, and hres_r0, which falls to 0.16 to 0.35 MΩ because VG rises to the supply
   * - hres_missized
     - tests/faults/hres_missized.patch draws the four fingers of the left pass device in each resistor row 0.5 µm wide in the layout only
     - lvs of rnet16_hres_half

With Td open the pass devices run in strong inversion and the resistor is nearly linear, so the linearity row does not catch this fault. The row hres_r0 (1 to 4 MΩ) does.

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

The area row follower_area is missed at 562.01 µm² against 300 µm² (section Layout of the follower), and hres_half_area at 266.56 µm² against 120 µm² (section Layout of the resistor half). The node area row stays open until rnet16_node is drawn. The follower, the resistor half and the ROM already take 893.32 µm² of the node's 900 µm², so the node row is out of reach unless a part shrinks, because the input stage still has to fit. The row rom_read waits for rnet16 and its rom bench. The input stage exists as a schematic study only, and its rows, layout and benches wait for a circuit whose fold sources meet both the leakage rule and the margin at the largest code (section Input stage rnet16_input_stage (design study)). The stretch row hres_linearity_incremental is missed at 22.28 %. The follower's 30 fixed samples lie low against the hand estimate, and the stretch row follower_offset holds on them and on 100 samples but not by the hand estimate. The resistor half is specified down to 12.5 nA of IREFR, and the current that the calibration needs is not fixed yet. The open rows are listed in signoff/pending.
