rnet16
======

rnet16 is a one-dimensional resistive smoothing network of 16 nodes on sky130A, supplied from 1.2 V. Every node drives its input S onto the node net N through a transconductance stage of conductance G, joins its two neighbours through transistor resistors R, and buffers N to its output through a unity-gain follower. Each output is a local average of the inputs over a characteristic length of L = 1/sqrt(R·G) nodes (*Design and Test of an Optically Configurable Resistive Network*, section 1.2.2). A 4-bit code per node, held in a contact-programmed ROM, switches the legs of the node's bias mirrors and so sets G node by node.

The first release contains the follower rnet16_follower. The other cells of the node and the network are not built yet.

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
     - reference current of the transconductance stages, 64 nA, divided 32:1 into the unit leg of every node
   * - PRE_N
     - input
     - ROM precharge, active low
   * - READ
     - input
     - ROM evaluate, active high
   * - HOFF
     - input
     - calibration mode with every horizontal resistor turned off (L = 0)

Both reference currents are supplied from outside the block. The testbenches drive them with ideal current sources, which belong to the testbench. The code held in the ROM is undefined until the first read cycle.

Specification
-------------

Every row must hold on the extracted netlist at every corner, and the row follower_margin_ff_low_supply at the ff_hot corner with the supply at 1.14 V. The rows down to rom_pattern come from the locked limits file signoff/rnet16.limits.toml, and the four follower rows are the project's own, in signoff/rnet16.toml. Stretch rows are measured and printed, but gate nothing. The figures of the met rows come from two runs on the extracted netlist:

- the headroom run, ``signoff sim signoff/rnet16.toml headroom_follower -j 2``, at all five corners and at ff_hot with 1.14 V
- the offset run, ``signoff sim signoff/rnet16.toml offset_follower -j 2``, with 30 mismatch samples at tt and the seeds 1 to 30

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
     - open, because rnet16_node has no layout yet. The follower alone takes 1342.8 µm².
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
     - met, 0.736 mV worst at fs_hot (headroom run)
   * - follower_margin
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - smallest VDS margin of any pair, source, cascode or mirror device of the follower over the same sweep
     - met, 49.27 mV worst at ss_cold (headroom run)
   * - follower_margin_ff_low_supply
     - headroom_follower.min_margin_mv
     - at least 0 mV
     - the same margin at ff, 85 °C and 1.14 V (the ff_hot corner with vdd = 1.14)
     - met, 51.16 mV (headroom run)
   * - follower_offset (stretch)
     - offset_follower.offset_mv
     - sigma at most 2.5 mV
     - OUT − N of the follower at N = 0.30 V, 30 mismatch samples at tt
     - met, sigma 2.31 mV (offset run)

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

Follower rnet16_follower
------------------------

Circuit
~~~~~~~

The follower is a folded-cascode amplifier with a native NMOS input pair in unity-gain connection. The pair's tail T is fed from the bias mirror, and its drains F1 and F2 are the fold nodes. Each fold node is held by a PMOS current source, and a PMOS cascode carries the difference current down to the NMOS mirror. The mirror's diode side is D1, and its output is OUT, which is also the gate of the feedback pair device. The current sources, the VBP diode and the cascodes share the gate net VBP. IREF feeds a ratio mirror of 1/4 µm units with one unit as the reference diode, two units as the VBP sink and six as the tail. The sources are 4 fingers in series against the diode's 8 and so carry twice the diode current.

Each fold node sits one cascode VSG above VBP, so the VSD of a current source is its own VSG less that of its cascode (0.577 − 0.295 = 0.282 V at tt). The cascodes are two fingers of 0.75/0.5 µm in series. At tt their VSG is 0.295 V, which leaves the finger at the fold node in weak inversion, 127 mV below its threshold of 0.423 V. Their VSG follows the corner, from 0.07 V at ff_hot with N = 0.40 V to 0.54 V at ss_cold with N = 0.20 V. A current source in strong inversion needs its overdrive plus 50 mV, so its margin is its threshold less the cascode's VSG less 50 mV. The cascode's VSG therefore divides the headroom between the current sources and the pair. A larger VSG raises the fold nodes and the VDS of the pair, and it takes the same amount from the current sources, which limit the margin at all five corners.

The table gives the devices at tt with N = 0.30 V. Currents, VGS − Vth and regions come from an ngspice operating point of the extracted netlist at tt, with the header, netlist and start-up file that the headroom run writes for tt and the headroom bench's sources. VGS − Vth is that of the finger at the source end of a stack, with the PMOS values in their own polarity.

.. list-table::
   :header-rows: 1
   :widths: 22 16 11 9 9 12 11 10

   * - Device
     - Model
     - Finger W/L (µm)
     - Fingers
     - In series
     - Current (nA)
     - VGS − Vth (mV)
     - Region
   * - input pair, N side
     - nfet_03v3_nvt
     - 5/0.9
     - 8
     - 1
     - 15.4
     - -275
     - weak
   * - input pair, OUT side
     - nfet_03v3_nvt
     - 5/0.9
     - 8
     - 1
     - 15.5
     - -275
     - weak
   * - current sources, each
     - pfet_01v8_lvt
     - 0.84/5
     - 1
     - 4
     - 21.3
     - 167
     - strong
   * - VBP diode
     - pfet_01v8_lvt
     - 0.84/5
     - 1
     - 8
     - 10.7
     - 167
     - strong
   * - cascodes, F1 and F2 side
     - pfet_01v8_lvt
     - 0.75/0.5
     - 1
     - 2
     - 5.9 and 5.8
     - -127 and -131
     - weak
   * - mirror, D1 and OUT side
     - nfet_01v8_lvt
     - 0.42/8
     - 1
     - 2
     - 5.9 and 5.8
     - 3
     - moderate
   * - reference diode
     - nfet_01v8_lvt
     - 1/4
     - 1
     - 1
     - 5.0
     - -98
     - weak
   * - VBP sink
     - nfet_01v8_lvt
     - 1/4
     - 2
     - 1
     - 10.7
     - -98
     - weak
   * - tail
     - nfet_01v8_lvt
     - 1/4
     - 6
     - 1
     - 30.9
     - -98
     - weak

The node voltages at this point are T = 0.462 V, F1 = 0.918 V, F2 = 0.915 V, VBP = 0.623 V, D1 = 0.448 V and OUT = 0.3003 V.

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
     - 1.2 V
   * - VSS
     - supply
     - ground, also the substrate and the pair's bulk
   * - N
     - input
     - node voltage, 0.20 to 0.40 V
   * - OUT
     - output
     - follows N, loaded by 1 pF in the benches
   * - IREF
     - input
     - bias reference, 5 nA flowing into the cell through the reference diode (IREF at 0.347 V at tt)

Figures
~~~~~~~

All figures are from the extracted netlist. The tracking error, the margin, the limiting device and the supply current come from the headroom run, whose post script names the limiting device in the log post.log of each corner. The supply current is the current of the supply source, which also feeds the reference current. The table gives its largest value over the input sweep, over which it changes by at most 0.02 nA.

.. list-table::
   :header-rows: 1
   :widths: 12 12 11 47 18

   * - Corner
     - OUT − N worst (mV)
     - Margin (mV)
     - Limiting device
     - Supply current (nA)
   * - tt
     - 0.547
     - 62.11
     - current source on F1 (4 in series, F1 to VDD) at N = 0.20 V, VSD 279.2 mV, 167.1 mV above threshold, needs 217.1 mV
     - 58.41
   * - ss_cold
     - 0.571
     - 49.27
     - current source on F1 at N = 0.20 V, VSD 225.6 mV, needs 176.4 mV
     - 53.66
   * - ff_hot
     - 0.509
     - 71.38
     - current source on F1 at N = 0.20 V, VSD 326.4 mV, needs 255.1 mV
     - 61.78
   * - sf_cold
     - 0.414
     - 60.07
     - current source on F1 at N = 0.20 V, VSD 223.3 mV, needs 163.3 mV
     - 53.56
   * - fs_hot
     - 0.736
     - 59.39
     - current source on F1 at N = 0.20 V, VSD 331.3 mV, needs 271.9 mV
     - 60.50
   * - ff_hot at 1.14 V
     - 0.533
     - 51.16
     - pair device on the N side (T to F1) at N = 0.40 V, VDS 174.6 mV, in weak inversion, needs 123.5 mV
     - 60.47

The offset run gave OUT − N from -3.96 to +5.29 mV over the 30 samples, with a mean of 0.45 mV and a sigma of 2.31 mV. Without mismatch, OUT − N at 0.30 V is 0.32 mV at tt (operating point above).

The supply current stays below 60 nA, the follower's share of the node current in *rnet16 architecture* (section Budgets), at tt, ss_cold and sf_cold. It is 61.8 nA at ff_hot and 60.5 nA at fs_hot, and these figures include the 5 nA reference.

Hand calculations
~~~~~~~~~~~~~~~~~

**Offset.** OUT − N is the threshold difference of the pair plus the threshold differences of the current sources and of the mirror, each referred to the input by its transconductance over that of the pair. For the threshold sigma of one device, sigma_VT = A/sqrt(W·L) is taken with the drawn W and L of the whole stack and the kit's coefficients A. The transconductance of a pair side is the sum of its fingers' gm in the tt operating point. Those of a source stack and a mirror stack come from a step of ±0.5 mV on all gates of an isolated copy of the stack, with every terminal held at its voltage in the same operating point. The source value is the mean of the F1 and the F2 stack (211.57 and 211.65 nS), and the mirror value the mean of the output and the diode side (124.63 and 126.28 nS).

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
     - 40/0.9
     - 8.2
     - 1.367
     - 523.2
     - 1
     - 1.367
   * - current source
     - 0.84/20
     - 10.9
     - 2.659
     - 211.6
     - 0.404
     - 1.076
   * - mirror
     - 0.42/16
     - 5.5
     - 2.122
     - 125.5
     - 0.240
     - 0.509

.. math::

   \sigma_{OUT-N} = \sqrt{2\,(1.367^2 + 1.076^2 + 0.509^2)}\ \text{mV} = 2.56\ \text{mV}

The factor 2 counts the two devices of each matched pair. The 30 samples gave 2.31 mV, so the hand calculation is 10.9 % higher. For 30 samples the true sigma lies between 0.80 and 1.34 times the sample sigma with 95 % confidence, which is 1.84 to 3.11 mV here, and the hand calculation lies inside that interval. The pair holds 57 % of the variance, the sources 35 % and the mirror 8 %. The cascodes enter only through the output conductance of the source stacks, 1.64 nS from a drain step of ±0.5 mV on the isolated stack. With sigma_VT = 10.9/sqrt(0.75 · 1.0) = 12.6 mV for a cascode, each adds 1.64/523.2 × 12.6 = 0.04 mV at the input, which changes the total by less than 0.001 mV. Two refinements raise the estimate to 2.65 mV. The kit scales the native coefficient by 1.026 for fingers of 5 µm, and the fingers of a stack are not weighted equally (the finger at the drain end of a source stack carries 38 % of the stack's gm).

The stretch row follower_offset is met narrowly. The 30 samples stay 0.19 mV under the limit of 2.5 mV, while the hand calculation of 2.56 mV lies above it, and the margin is smaller than the spread of a 30-sample estimate.

**Margin at ss_cold.** The limiting device is the current-source stack on F1 at N = 0.20 V. An operating point of the extracted netlist at ss_cold with N = 0.20 V, run with the start-up file of the headroom run, gives F1 = 0.9143 V and VBP = 0.3715 V, and its fingers carry 19.41 nA. From F1 to VDD the four fingers drop 153.98, 32.06, 22.07 and 17.53 mV, so the stack's VSD is 225.64 mV. The finger at VDD has VSG = 768.52 mV and a threshold of 642.15 mV, so its overdrive is 126.37 mV. The stack is in strong inversion and needs 126.37 + 50 = 176.37 mV, and its margin is 225.64 − 176.37 = 49.27 mV, which equals the figure of the headroom run. The rule of section Circuit gives nearly the same, 642.15 − 542.8 − 50 = 49.3 mV, with the cascode's VSG taken as F1 − VBP. Note that this operating point must be run with the start-up file that signoff writes, which sets ngbehavior=hsa. Without it, F1 came out 0.4 mV higher and the margin 0.4 mV lower.

**Supply current.** The nominal branches are the 5 nA reference, the 10 nA of the VBP diode and twice 20 nA in the current sources, 55 nA in all, while the headroom run prints 58.41 nA at tt. The tt operating point accounts for the difference. Each unit of the VBP sink sits at VDS = 0.62 V and carries 5.35 nA, against 5.00 nA in the reference diode at 0.35 V. The sources carry 21.34 nA each, 0.4 % less than twice the diode's 10.71 nA, because their VSD is 0.28 V against the diode's 0.58 V. An isolated source stack with its drain at VBP carries 21.51 nA. The branches of the operating point (5.00 + 10.71 + 21.34 + 21.34 nA) add up to 58.39 nA, against 58.41 nA in the supply source at the same point. The tail units at 0.46 V carry 5.15 nA each, so the tail is 30.9 nA instead of 30 nA.

Layout
~~~~~~

The cell is 57.23 × 23.47 µm and covers 1342.8 µm², the GDS bounding box from (-0.275, -0.125) to (56.95, 23.34) µm that the lvs check of ``signoff run signoff/rnet16.toml`` reports as rnet16_follower.area_um2. In the same run the cell passes DRC, LVS with 63 devices and 5 ports, and extraction with 174.5 fF of wiring capacitance.

The cell is built from the primitives matched_pair, ratio_mirror and guard_ring. Each row of devices lies on one diffusion with a dummy at each end. From bottom to top, the cell holds:

- the NMOS group in one substrate ring, with the bias ratio mirror under the mirror row
- a routing channel with the OUT and D1 trunks
- the native pair, interdigitated ABBA with 8 fingers per side, in its own thick-oxide island and ring, and beside it the two cascodes in one n-well ring
- a routing channel with the F2, F1 and VBP trunks
- the PMOS well with the current-source row, whose two stacks share the VDD strip, and above it the VBP diode row of the same cell

The cell routes horizontally on metal 1 and vertically on metal 2, and the primitives use local interconnect and metal 1 inside.

Open items
~~~~~~~~~~

The area is far over its budget. *rnet16 architecture* (section Budgets) gives the follower 230 µm² of the 900 µm² node. The drawn gates alone take 190.1 µm², and 232.2 µm² with their dummies, so the layout is 5.8 times the budget and the node area row stays open (rnet16:spec:node_area in signoff/pending).

The supply current exceeds the follower's 60 nA share at ff_hot and fs_hot (section Figures).

The block has no pin for the follower's 5 nA reference, so the node must derive it from its own bias, which is not designed yet.
