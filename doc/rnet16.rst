rnet16
======

rnet16 is a one-dimensional resistive smoothing network of 16 nodes on sky130A, supplied from 1.2 V. Every node drives its input S onto the node net N through a transconductance stage of conductance G, joins its two neighbours through transistor resistors R, and buffers N to its output through a unity-gain follower. Each output is a local average of the inputs over a characteristic length of L = 1/sqrt(R·G) nodes (*Design and Test of an Optically Configurable Resistive Network*, section 1.2.2). A 4-bit code per node, held in a contact-programmed ROM, switches the legs of the node's bias mirrors and so sets G node by node.

The first release contains the follower rnet16_follower and the bias cell rnet16_bias, which so far holds the follower's bias. The other cells of the node and the network are not built yet.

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

Every row must hold on the extracted netlist at every corner, and the row follower_margin_ff_low_supply at the ff_hot corner with the supply at 1.14 V. The rows down to rom_pattern come from the locked limits file signoff/rnet16.limits.toml, and the follower rows are the project's own, in signoff/rnet16.toml. Stretch rows are measured and printed, but gate nothing. The figures of the follower rows come from ``signoff run signoff/rnet16.toml`` on the extracted netlists of rnet16_bias and rnet16_follower (the sign-off run below), with 30 mismatch samples at tt and the seeds 1 to 30 where a row has samples.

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
     - open, because the resistor half rnet16_hres_half and the hres bench are not built yet
   * - hres_linearity_incremental (stretch)
     - hres.r_inc_dev_pct
     - at most 10 %
     - the same with the incremental dV/dI
     - open, not measured until the hres bench exists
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
     - open, because rnet16_node has no layout yet. The follower alone takes 416.45 µm².
   * - node_area_stretch (stretch)
     - rnet16_node.area_um2
     - at most 500 µm²
     - the same
     - open, not measured until rnet16_node exists, and out of reach for this device plan by its own budget
   * - rom_read
     - rom.read_errors
     - 0
     - bits of rnet16 that read other than their contacts after one read cycle, at -40 and 85 °C and at 1.14 and 1.26 V on every corner
     - open, because the ROM, rnet16 and the rom bench are not built yet. The bench must start every latch at the complement of its bit.
   * - rom_pattern
     - rom_pattern.read_errors
     - 0
     - the same for the checkerboard and inverse-checkerboard arrays of 16 × 4 bits
     - open, because the test arrays and the rom_pattern bench are not built yet. The same start from the complement applies.
   * - follower_tracking
     - headroom_follower.out_minus_in_mv
     - at most 5 mV
     - worst abs(OUT − N) of the follower for N from 0.20 to 0.40 V, 1 pF on OUT
     - met, 1.002 mV worst at fs_hot
   * - follower_margin
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - smallest VDS margin of any device of the follower and the bias cell over the same sweep
     - met, 48.60 mV worst at ss_cold
   * - follower_margin_ff_low_supply
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - the same margin at ff, 85 °C and 1.14 V (the ff_hot corner with vdd = 1.14)
     - met, 58.18 mV
   * - follower_offset_budget
     - offset_follower.offset_mv
     - sigma at most 3.3 mV
     - OUT − N of the follower on the bias cell at N = 0.30 V, 30 mismatch samples at tt
     - met, sigma 3.22 mV
   * - follower_offset (stretch)
     - offset_follower.offset_mv
     - sigma at most 2.5 mV
     - the same
     - missed, sigma 3.22 mV
   * - follower_area
     - rnet16_follower.area_um2
     - at most 300 µm²
     - bounding box of the follower cell
     - missed, 416.45 µm² (section Layout)
   * - follower_fold
     - fold_follower.fold_min_pct
     - at least 25 %
     - least current in the F1 and F2 cascodes over its nominal 5 nA, N from 0.20 to 0.40 V
     - met, 71.00 % worst at sf_cold
   * - follower_fold_mismatch
     - fold_follower.fold_min_pct
     - at least 25 % in every sample
     - the same in 30 mismatch samples at tt and at sf_cold
     - met, 35.15 % worst (sf_cold, sample 18)
   * - follower_overshoot
     - step_follower.overshoot_pct
     - at most 10 %
     - overshoot of OUT for a 50 mV step on N from 0.20, 0.30 and 0.35 V, 1 pF on OUT
     - met, 3.32 % worst at ss_cold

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

rnet16_bias sits once at the left end of the row and holds every diode of the block's bias, so that a node holds only output legs on the global gate lines. This release holds the follower's two lines. The IREFR and IREFG diodes will be added with the resistor half and the input stage.

IREFF enters a diode of eight units of nfet_01v8_lvt 2/2 µm, whose gate and drain is the line IREFF, so every unit on that line carries 10 nA. Two more units on the same gate sink 20 nA from a PMOS diode of pfet_01v8_lvt 0.84/20 µm (four fingers of 0.84/5 µm in series), whose gate and drain is the line VBP. The follower's current sources are the same device as that diode, so each carries 20 nA, and its tail is three units, 30 nA. The cell's devices are drawn at the size their function needs. A mismatch between a follower's legs and these diodes changes the follower's currents by a few percent, but it is common to both sides of its pair and so never enters its offset.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground, on metal-1 rails at the cell's top and bottom edges
   * - IREFF
     - input
     - 80 nA into the diode, at 0.330 V at tt, and the line to the followers' tails
   * - VBP
     - output
     - gate line of the followers' current sources and cascodes, at 0.579 V below VDD at tt

At tt the diode carries 80.00 nA and the VBP branch 21.84 nA (the sign-off run's headroom bench at N = 0.30 V). The VBP branch exceeds its nominal 20 nA by 9 %, because the sink's units sit at VDS = 0.62 V against the diode's 0.33 V. The cell is 25.67 µm wide and 14.02 µm tall, 359.86 µm², and passes DRC, LVS and extraction in the sign-off run. Its rails and lines lie at the follower's heights, so that the two cells abut.

Follower rnet16_follower
------------------------

Circuit
~~~~~~~

The follower is a folded-cascode amplifier with a native NMOS input pair in unity-gain connection from N to OUT. The pair's tail T is a leg on the IREFF line, and its drains F1 and F2 are the fold nodes. Each fold node is held by a PMOS current source on the VBP line, and a PMOS cascode carries the difference current down to the NMOS mirror. The mirror's diode side is D1 and its output is OUT, which is also the gate of the feedback pair device. The cascodes share the gate line VBP with the sources, so each fold node sits one cascode VSG above VBP, and the VSD of a source is its own VSG less that of its cascode. The circuit is that of the first release. The diodes and the reference mirror have moved to rnet16_bias, and the pair, the sources and the mirror are smaller (section Offset).

.. list-table::
   :header-rows: 1
   :widths: 22 16 11 9 9 12 11

   * - Device
     - Model
     - Finger W/L (µm)
     - Fingers
     - In series
     - Current at tt (nA)
     - VGS − Vth (mV)
   * - input pair, N side
     - nfet_03v3_nvt
     - 5/0.9
     - 6
     - 1
     - 15.52
     - weak, VGS −0.154 V
   * - input pair, OUT side
     - nfet_03v3_nvt
     - 5/0.9
     - 6
     - 1
     - 15.68
     - weak, VGS −0.154 V
   * - current sources, each
     - pfet_01v8_lvt
     - 0.84/5
     - 1
     - 4
     - 21.67
     - 169 (finger at VDD)
   * - cascodes, each
     - pfet_01v8_lvt
     - 0.75/0.5
     - 1
     - 2
     - 6.14 and 5.99
     - −126 and −130 (finger at the fold node)
   * - mirror, D1 and OUT side
     - nfet_01v8_lvt
     - 0.42/8
     - 1
     - 1
     - 6.14 and 5.99
     - −24
   * - tail
     - nfet_01v8_lvt
     - 2/2
     - 3
     - 1
     - 31.19
     - −134

The currents and voltages are those of the sign-off run's headroom bench at tt with N = 0.30 V, on the extracted netlists, as the device table of its run.log gives them. Every row of devices has a dummy at each end. The dummies of the long-channel rows (sources, mirror and tail) are 0.5 µm long, because they only complete the edges of their row.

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

Every figure below is from the sign-off run on the extracted netlists, with one rnet16_bias feeding one rnet16_follower and 80 nA into IREFF. The limiting device is the one that the headroom bench's post script names in the post.log of each corner. The supply current is the current of the supply source, which feeds the 80 nA reference, the bias cell's VBP branch and the follower, and the table gives its largest value over the input sweep, over which it changes by at most 0.03 nA.

.. list-table::
   :header-rows: 1
   :widths: 12 12 11 47 18

   * - Corner
     - OUT − N worst (mV)
     - Margin (mV)
     - Limiting device
     - Supply current (nA)
   * - tt
     - 0.813
     - 60.37
     - current source on F1 (4 in series, VDD to F1) at N = 0.20 V, VSD 279.0 mV, 168.7 mV above threshold, needs 218.7 mV
     - 145.20
   * - ss_cold
     - 0.899
     - 48.60
     - current source on F1 at N = 0.20 V, VSD 224.9 mV, needs 176.2 mV
     - 138.44
   * - ff_hot
     - 0.684
     - 69.31
     - current source on F1 at N = 0.20 V, VSD 327.1 mV, needs 257.8 mV
     - 149.87
   * - sf_cold
     - 0.622
     - 60.03
     - current source on F1 at N = 0.20 V, VSD 223.3 mV, needs 163.2 mV
     - 138.39
   * - fs_hot
     - 1.002
     - 57.72
     - current source on F1 at N = 0.20 V, VSD 331.8 mV, needs 274.1 mV
     - 147.90
   * - ff_hot at 1.14 V
     - 0.681
     - 58.18
     - pair device on the N side (T to F1) at N = 0.40 V, VDS 181.6 mV, in weak inversion, needs 123.5 mV
     - 147.99

**Supply current.** At tt the branches are the 80.00 nA reference, the 21.84 nA VBP branch and two sources of 21.67 nA, 145.18 nA in all, against 145.20 nA in the supply source. The follower itself draws 43.3 nA. In the block the bias cell serves 16 followers, so a node's share is 43.3 + (80.0 + 21.8)/16 = 49.7 nA at tt, under the follower's 60 nA of the node current in *rnet16 architecture* (section Budgets). At ff_hot, the largest corner, the same sum gives 149.87 − 101.8 + 101.8/16, about 54 nA.

**Fold current.** The fold current of a side is its source current less its pair current, which is the current of its cascode. Its nominal value follows from the bias cell's ratios: a source copies the VBP diode's 20 nA, and the tail's three units carry 30 nA, so each side folds 20 − 30/2 = 5 nA. At tt with N = 0.30 V the sign-off run's headroom bench gives 6.14 and 5.99 nA. The difference is accounted for by the same operating point, because the VBP sink carries 21.84 nA at its larger VDS, a source 21.67 nA and the tail 31.19 nA, and 21.67 − 31.19/2 = 6.07 nA. The fold bench fold_follower reports the least cascode current over both sides and 11 inputs as a share of 5 nA. With mismatch it fell to 35.15 % (1.76 nA) in one of the 30 samples at sf_cold, and to 79.25 % at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 14 14

   * - Corner
     - Fold least (%)
     - Where
     - Overshoot (%)
     - Settling (µs)
   * - tt
     - 113.42
     - F2 side at N = 0.40 V, 5.67 nA
     - 0
     - 7.38
   * - ss_cold
     - 85.37
     - F2 side at N = 0.40 V
     - 3.32
     - 8.92
   * - ff_hot
     - 132.46
     - F1 side at N = 0.40 V
     - 0
     - 8.99
   * - sf_cold
     - 71.00
     - F2 side at N = 0.40 V
     - 3.19
     - 10.20
   * - fs_hot
     - 131.44
     - F2 side at N = 0.40 V
     - 0
     - 9.37

**Step response.** The step bench step_follower applies a 50 mV step on N from 0.20, 0.30 and 0.35 V with 1 pF on OUT and reports the worst overshoot over its final value and the worst time from the step until OUT stays within 1 mV of its final value. The follower settles as a single pole of C_load over the pair's gm. A schematic run at tt (``signoff sim signoff/rnet16.toml step_follower --corner tt --schematic --samples 0``, with the pair's gm printed for that run) gave a time constant of 2.03 µs from the tail of the step from 0.30 V, a straight-line fit of ln(final − OUT) between 5 and 0.5 mV from the final value. One pair side's six fingers gave 0.530 µS at 0.30 V, and 1 pF/0.530 µS = 1.89 µs, 7 % below the fitted value. Settling to 1 mV from a 50 mV step takes ln(50) = 3.9 time constants, 7.4 to 7.9 µs, against 6.7 to 7.4 µs in the sign-off run at tt. No limit is given for the settling time, so it is printed as a figure only.

Offset
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Sigma of OUT − N (mV)
     - Run
   * - 30 mismatch samples at tt, seeds 1 to 30
     - 3.22
     - sign-off run, row follower_offset_budget
   * - 100 mismatch samples at tt, seed 7001
     - 2.90
     - ``signoff sim signoff/rnet16.toml offset_follower --samples 100 --seed 7001 -j 3 --out build/signoff/draw7001``
   * - Pelgrom hand estimate
     - 2.95
     - below

**Hand estimate.** OUT − N is the threshold difference of the pair plus the threshold differences of the current sources and of the mirror, each referred to the input by its transconductance over that of a pair side. For one device, sigma_VT = A/sqrt(W·L) is taken with the drawn W and L of the whole stack and the kit's coefficients A. The transconductances come from ``signoff sim signoff/studies.toml gm_follower --schematic --corner tt`` (benches/gm_follower.sp, one bias cell feeding one follower at N = 0.30 V). The pair value is the sum of the six fingers of one side, the mirror value that of its diode device, and the source value the change of drain current of a copy of one source stack, held at the operating point by voltage sources, for a gate step of ±0.5 mV.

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
     - 30/0.9
     - 8.2
     - 1.578
     - 525.1
     - 1
     - 1.578
   * - current source
     - 0.84/20
     - 10.9
     - 2.659
     - 213.8
     - 0.407
     - 1.083
   * - mirror
     - 0.42/8
     - 5.5
     - 3.000
     - 144.2
     - 0.275
     - 0.824

.. math::

   \sigma_{OUT-N} = \sqrt{2\,(1.578^2 + 1.083^2 + 0.824^2)}\ \text{mV} = 2.95\ \text{mV}

The factor 2 counts the two devices of each matched pair. The 30 samples gave 3.22 mV, 9 % above the hand estimate, and the 100 samples with seed 7001 gave 2.90 mV. For 30 samples the true sigma lies between 0.80 and 1.34 times the sample sigma with 95 % confidence, 2.58 to 4.31 mV here, and both other figures lie inside it. The pair holds 57 % of the variance, the sources 27 % and the mirror 16 %. The budget of 3.3 mV is met by the 30 samples with 0.08 mV to spare, which is less than the spread of a 30-sample estimate, so a change of device order or size can move the row either way. The stretch row of 2.5 mV is missed by every figure.

The sizes were chosen by this estimate. The first release had a pair of 40/0.9 µm a side, sources of 0.84/20 µm and a mirror of 0.42/16 µm, and a hand estimate of 2.56 mV. A pair of 30/0.9 µm keeps three quarters of the pair area, and a mirror of 0.42/8 µm fits the column beside the pair, together 2.95 mV by the same method.

Layout
~~~~~~

The follower is drawn at the node pitch of 29.7 µm and is 14.02 µm tall, so it covers 416.45 µm², the bounding box that the lvs check of the sign-off run reports as rnet16_follower.area_um2. In the same run it passes DRC, LVS and extraction. The node of *rnet16 architecture* stacks its parts across this pitch, and 900 µm² at 29.7 µm leaves a node 30.3 µm tall.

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
     - native pair, 12 fingers ABBA in its thick-oxide island, and beside it a column of the tail (3 fingers), the mirror's output row and its diode row
     - 7.66
     - 17.81 and 11.02
   * - first source row
     - current source on F1, 4 fingers in series, and the F1 cascode
     - 1.80
     - 23.89 and 4.31
   * - second source row
     - current source on F2, drawn with its drain at the left, and the F2 cascode 1 µm further right
     - 1.80
     - 23.89 and 4.31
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

The gate areas count the active fingers without dummies (54.0 µm² pair, 33.6 µm² sources, 1.5 µm² cascodes, 6.7 µm² mirror, 12.0 µm² tail). The row follower_area (300 µm²) is not met, and it stays in signoff/pending with 416.45 µm². Two parts limit it. The native pair row takes 136 µm², a third of the cell, and its gate bars and drain bars take 2.66 µm of its 7.66 µm height. The two source rows set the pitch with 23.89 µm each, and at a finger width of 0.84 µm their routing bars take more than half of their 1.8 µm height. At a gate density of one third the devices would fit in 324 µm², so 300 µm² needs a density near 36 % or less gate area, and the offset budget leaves little of the latter (section Offset).

Open items
~~~~~~~~~~

The area row follower_area is missed at 416.45 µm² against 300 µm² (section Layout), and the node area row stays open until rnet16_node is drawn. The stretch row follower_offset is missed by every figure of section Offset. The binding offset budget is met by 0.08 mV on the 30 fixed samples. Both open rows are listed in signoff/pending.
