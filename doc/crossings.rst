Corner crossings of rnet16
==========================

The five corners of the specification tie each process corner to one supply, one temperature and one passive corner. The crossings are the combinations inside the specified ranges that those five leave out: ss at 85 °C and 1.14 V, ff at 85 °C and 1.14 V, ff at -40 °C and 1.26 V, and tt with high and with low resistors and capacitors. They are run for each block outside CI on the extracted netlist.

The blocks built so far are the follower rnet16_follower and the resistor half rnet16_hres_half, both on the bias cell rnet16_bias. The follower is a folded cascode whose fold branches end in 10 nA sinks on IREFF, and its left fold node D1 drives the tail. The cascode of the output branch drains into VG, and the diode-connected native Td of the resistor half (40 fingers of 0.42/0.9 µm in series) carries that branch's 10 nA from VG to OUT. The follower therefore biases the horizontal resistor, and the pass gates of the half follow VG through a transmission gate that HOFF opens, with a pull-down on the gates.

Because the resistor half sits in the follower's output branch, the follower is run with the half in place in its headroom bench headroom_follower. That bench is judged by follower_tracking and follower_margin, and by hres_amp_tracking and hres_amp_margin, which read the same two figures. The resistor is run with the hres bench, which is judged by hres_linearity, hres_r0 and hres_off_share. The crossing ff at 85 °C and 1.14 V is also the row follower_margin_ff_low_supply of signoff/rnet16.toml, so CI runs it with every headroom run of the follower.

In headroom_follower the bias cell takes 80 nA into IREFF, which sets the sinks of the follower, and 40 nA into IREFG, as every bench that holds the bias cell does. It sinks 30 nA from its VBP diode to set VBP for the current sources and cascodes. The supply current in the follower's results is that of the bench's supply source, so it includes the 80 and 40 nA references and the 30 nA VBP branch as well as the current of the follower with its resistor half. The hres bench prints no supply current.

Configuration
-------------

Three crossings are corners of the specification with the temperature or the supply changed by ``--at``. The tt crossings with high and with low passives are no such corner, so signoff/crossings.toml includes signoff/rnet16.toml and adds two corners, tt_high and tt_low, at tt, 1.2 V and 27 °C with resistors and capacitors both high or both low. ``signoff validate signoff/crossings.toml`` accepts it. Every corner of signoff/rnet16.toml is also a corner of signoff/crossings.toml, so all runs below use the same configuration and the same extracted netlist.

The crossings are run with these commands, each on the extracted netlist:

.. code-block:: sh

   export PATH=$PWD/build/venv/bin:$PATH
   b="headroom_follower hres"
   signoff sim signoff/crossings.toml $b --corner ss_cold --at temp=85 -j 3 --out build/signoff/crossings/ss_hot
   signoff sim signoff/crossings.toml $b --corner ff_hot --at vdd=1.14 -j 3 --out build/signoff/crossings/ff_low_supply
   signoff sim signoff/crossings.toml $b --corner ff_hot --at temp=-40 -j 3 --out build/signoff/crossings/ff_cold
   signoff sim signoff/crossings.toml $b --corner tt_high,tt_low -j 3 --out build/signoff/crossings/tt_passives
   signoff sim signoff/crossings.toml $b --corner tt -j 3 --out build/signoff/crossings/tt

The first line of each run's deck (run.sp) confirms the process, supply, temperature and passive corner that the run used. The tt run is the reference for the passive corners and is not a crossing.

``--corner`` replaces the corners of every row, including those of follower_margin_ff_low_supply and of the 30-sample stretch row hres_linearity_mismatch. The first keeps its supply of 1.14 V, so each run also prints it at the named corner with 1.14 V. At ss_hot and ff_low_supply that point is the crossing itself. The ff_cold run thereby also gave the follower at ff, -40 °C and 1.14 V a margin of 53.82 mV, and the tt runs gave 56.87 mV at tt and 1.14 V. The second makes each run simulate hres on 30 mismatch samples at its corner as well.

Results
-------

The margin is the VDS of a device minus what it needs, which is 4 U_T below threshold (123.5 mV at 85 °C, 80.4 mV at -40 °C) and the overdrive plus 50 mV above threshold. The pass devices, the transmission gate and the conducting pfet of the HOFF inverter run in triode by design, and Td is diode-connected, so the post script leaves them out as signoff/rnet16.toml sets. The limiting device is the one that the post script names in post.log. The supply current is the largest over the input sweep, from the line that the deck prints in run.log. The run is the folder under build/signoff/crossings.

.. list-table:: Follower with its resistor half
   :header-rows: 1
   :widths: 8 7 9 8 9 8 9 30 12

   * - Process
     - Supply
     - Temperature
     - Passives
     - OUT − N worst (mV)
     - Margin (mV)
     - Supply current (nA)
     - Limiting device
     - Run
   * - ss
     - 1.14 V
     - 85 °C
     - high
     - 0.570
     - 50.19
     - 218.12
     - current source on F2 (three fingers of 0.84/5 µm in series, VDD to F2) at N = 0.40 V, VSD 297.6 mV, needs 247.4 mV
     - ss_hot
   * - ff
     - 1.14 V
     - 85 °C
     - low
     - 0.508
     - 56.58
     - 221.82
     - pair device on N (T to F1) at N = 0.40 V, in weak inversion, VDS 180.0 mV, needs 123.5 mV
     - ff_low_supply
   * - ff
     - 1.26 V
     - -40 °C
     - low
     - 0.618
     - 56.19
     - 214.74
     - current source on F2 at N = 0.40 V, VSD 267.2 mV, needs 211.0 mV
     - ff_cold
   * - tt
     - 1.20 V
     - 27 °C
     - high
     - 0.599
     - 58.36
     - 216.83
     - current source on F2 at N = 0.40 V, VSD 287.6 mV, needs 229.2 mV
     - tt_passives
   * - tt
     - 1.20 V
     - 27 °C
     - low
     - 0.599
     - 58.36
     - 216.83
     - the same
     - tt_passives

follower_tracking, follower_margin, hres_amp_tracking and hres_amp_margin hold at every crossing, and OUT stays within 0.62 mV of N. The smallest margin, 50.19 mV, is at ss and 85 °C, where the current source on F2 needs the largest overdrive. Everywhere except ff at 1.14 V the source on F2 limits at the top of the input range. At ff with the low supply the native pair device on N limits instead, with 56.58 mV.

.. list-table:: Resistor half
   :header-rows: 1
   :widths: 8 7 9 8 8 9 9 11 8 12

   * - Process
     - Supply
     - Temperature
     - Passives
     - R0 (MΩ)
     - V/I deviation (%)
     - dV/dI deviation (%)
     - V/I deviation, worst of 30 samples (%)
     - Off share (%)
     - Run
   * - ss
     - 1.14 V
     - 85 °C
     - high
     - 2.45
     - 2.57
     - 8.47
     - 10.07
     - 0.00
     - ss_hot
   * - ff
     - 1.14 V
     - 85 °C
     - low
     - 1.98
     - 2.39
     - 7.85
     - 9.62
     - 0.02
     - ff_low_supply
   * - ff
     - 1.26 V
     - -40 °C
     - low
     - 1.76
     - 7.09
     - 23.59
     - 27.54
     - 0.00
     - ff_cold
   * - tt
     - 1.20 V
     - 27 °C
     - high
     - 2.11
     - 4.04
     - 13.04
     - 15.67
     - 0.00
     - tt_passives
   * - tt
     - 1.20 V
     - 27 °C
     - low
     - 2.11
     - 4.04
     - 13.04
     - 15.67
     - 0.00
     - tt_passives

hres_linearity, hres_r0 and hres_off_share hold at every crossing. R0 stays between 1.76 and 2.45 MΩ, and the off share is at most 0.02 %. The largest V/I deviation is 7.09 %, at ff and -40 °C. At -40 °C the 50 mV span is 2.5 U_T against 1.6 U_T at 85 °C, and the deviation grows with V/U_T.

Two stretch rows with the same 10 % limit fail at crossings. hres_linearity_incremental (the dV/dI column) is missed at ff and -40 °C with 23.59 % and at both tt passive corners with 13.04 %, the figure of tt itself. It holds at ss and 85 °C and at ff with 1.14 V. hres_linearity_mismatch (the sample column) is missed at ss and 85 °C with 10.07 % (1 of 30 samples), at ff and -40 °C with 27.54 % (22 of 30) and at both tt passive corners with 15.67 % (6 of 30). The tt run misses it the same way, at its own corner. It holds only at ff with 1.14 V, with 9.62 %.

Margin at ff, 85 °C and 1.14 V
------------------------------

The first sizing of the follower's cascodes, two fingers of 1/0.35 µm in series, failed this crossing with a margin of -36.48 mV. At N = 0.40 V both pair devices were short of 4 U_T, because the cascodes ran so deep in weak inversion that the fold nodes fell about 0.42 V below the supply while the tail followed N. The cascodes were then resized to two fingers of 0.75/0.5 µm in series, which need a larger VSG and so raise the fold nodes. That size was chosen from a sweep of cascode sizes on the schematic whose deck was not kept, so no figure of that sweep is given here.

The folded-cascode follower of this release has cascodes of two fingers of 1.5/0.5 µm in series. Its ff_low_supply run gives a margin of 56.58 mV at this crossing. The pair device on N at N = 0.40 V still limits here, now with a VDS of 180.0 mV against the 123.5 mV it needs. The crossing is kept as the row follower_margin_ff_low_supply, so CI fails any later change that takes this margin below zero again.

Passive corners
---------------

Neither the follower, the resistor half nor the bias cell contains a kit resistor or capacitor. Their extracted netlists hold transistors and plain wiring capacitors only, so a passive corner could reach them only through parameters that the transistor models share with the passive models. The runs at tt_high and tt_low printed the same figures as the run at tt for both benches, at 1.2 V and at 1.14 V and in the 30 mismatch samples. Their simulator logs (run.log) equal those of the tt runs line by line apart from the title, and the resistor sweeps (hres.txt) of the nominal run and of every sample are equal, so every operating point is the same to the last printed digit. The passive corners do not reach these cells.
