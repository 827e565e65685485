Corner crossings of rnet16
==========================

The five corners of the specification tie each process corner to one supply, one temperature and one passive corner. The crossings are the combinations inside the specified ranges that those five leave out: ss at 85 °C and 1.14 V, ff at 85 °C and 1.14 V, ff at -40 °C and 1.26 V, and tt with high and with low resistors and capacitors. They are run for each block outside CI on the extracted netlist. The blocks built so far are the follower rnet16_follower and the resistor half rnet16_hres_half, both on the bias cell rnet16_bias. The follower is run with its headroom bench headroom_follower, whose rows follower_tracking and follower_margin are judged at each crossing. The resistor half is run with the hres bench, judged by hres_linearity, hres_r0 and hres_off_share, and with its headroom bench headroom_hres, judged by hres_amp_tracking and hres_amp_margin. The crossing ff at 85 °C and 1.14 V is also the row follower_margin_ff_low_supply of signoff/rnet16.toml, so CI runs it with every headroom run of the follower.

In the follower's headroom bench the bias cell takes 80 nA into IREFF, which sets the tail of the follower, and sinks 25 nA from its PMOS diode to set VBP for the current sources and cascodes. It also takes 100 nA into IREFR, as every bench that holds the bias cell does. The supply current in the follower's results is that of the bench's supply source, so it includes the bias cell's 80 and 100 nA references and its VBP branch as well as the current of the follower. The resistor half has its own supply source in headroom_hres, so its supply current is that of the half alone.

Configuration
-------------

Three crossings are corners of the specification with the temperature or the supply changed by ``--at``. The tt crossings with high and with low passives are no such corner, so signoff/crossings.toml includes signoff/rnet16.toml and adds two corners, tt_high and tt_low, at tt, 1.2 V and 27 °C with resistors and capacitors both high or both low. ``signoff validate signoff/crossings.toml`` accepts it. Every corner of signoff/rnet16.toml is also a corner of signoff/crossings.toml, so all runs below use the same configuration and the same extracted netlist.

The crossings are run with these commands, each on the extracted netlist:

.. code-block:: sh

   export PATH=$PWD/build/venv/bin:$PATH
   b="headroom_follower hres headroom_hres"
   signoff sim signoff/crossings.toml $b --corner ss_cold --at temp=85 -j 3 --out build/signoff/crossings/ss_hot
   signoff sim signoff/crossings.toml $b --corner ff_hot --at vdd=1.14 -j 3 --out build/signoff/crossings/ff_low_supply
   signoff sim signoff/crossings.toml $b --corner ff_hot --at temp=-40 -j 3 --out build/signoff/crossings/ff_cold
   signoff sim signoff/crossings.toml $b --corner tt_high,tt_low -j 3 --out build/signoff/crossings/tt_passives
   signoff sim signoff/crossings.toml $b --corner tt -j 3 --out build/signoff/crossings/tt

The first line of each run's deck (run.sp) confirms the process, supply, temperature and passive corner that the run used. The row follower_margin_ff_low_supply keeps its supply of 1.14 V when ``--corner`` replaces its corner, so each run also prints that row at the named corner with 1.14 V. The ff_cold run thereby also gave the follower at ff, -40 °C and 1.14 V a margin of 40.00 mV.

Results
-------

The margin is the VDS of a device minus what it needs, which is 4 U_T below threshold (123.5 mV at 85 °C, 80.4 mV at -40 °C) and the overdrive plus 50 mV above threshold. The limiting device is the one that the post script names in post.log, and the supply current is the largest over the input sweep, from the line that the deck prints in run.log.

.. list-table:: Follower
   :header-rows: 1
   :widths: 9 8 10 10 11 11 11 30

   * - Process
     - Supply
     - Temperature
     - Passives
     - OUT − N worst (mV)
     - Margin (mV)
     - Supply current (nA)
     - Limiting device
   * - ss
     - 1.14 V
     - 85 °C
     - high
     - 0.905
     - 14.26
     - 261.52
     - current source on F1 (4 in series, VDD to F1) at N = 0.20 V, VSD 274.5 mV, needs 260.2 mV
   * - ff
     - 1.14 V
     - 85 °C
     - low
     - 0.783
     - 39.91
     - 264.67
     - current source on F1 at N = 0.20 V, VSD 321.0 mV, needs 281.1 mV
   * - ff
     - 1.26 V
     - -40 °C
     - low
     - 0.822
     - 40.10
     - 258.87
     - current source on F1 at N = 0.20 V, VSD 261.3 mV, needs 221.2 mV
   * - tt
     - 1.20 V
     - 27 °C
     - high
     - 0.830
     - 33.07
     - 260.54
     - current source on F1 at N = 0.20 V, VSD 273.9 mV, needs 240.8 mV
   * - tt
     - 1.20 V
     - 27 °C
     - low
     - 0.830
     - 33.07
     - 260.54
     - the same

follower_tracking and follower_margin hold at every crossing. The smallest margin, 14.26 mV, is at ss and 85 °C, where the current source on F1 needs the largest overdrive.

.. list-table:: Resistor half
   :header-rows: 1
   :widths: 8 8 9 9 8 9 9 9 9 22

   * - Process
     - Supply
     - Temperature
     - Passives
     - R0 (MΩ)
     - V/I deviation (%)
     - Off share (%)
     - X − N worst (mV)
     - Supply of the half (nA)
     - Margin (mV) and limiting device
   * - ss
     - 1.14 V
     - 85 °C
     - high
     - 2.59
     - 2.64
     - 0.00
     - 2.81
     - 194.42 to 201.07
     - 79.34, NMOS mirror output at N = 0.20 V
   * - ff
     - 1.14 V
     - 85 °C
     - low
     - 1.93
     - 2.22
     - 0.02
     - 2.81
     - 209.82 to 216.43
     - 73.82, PMOS diode P1
   * - ff
     - 1.26 V
     - -40 °C
     - low
     - 1.78
     - 6.89
     - 0.00
     - 3.16
     - 188.09 to 197.58
     - 117.00, tail at N = 0.20 V
   * - tt
     - 1.20 V
     - 27 °C
     - high
     - 2.18
     - 4.01
     - 0.00
     - 2.93
     - 193.09 to 200.80
     - 99.45, NMOS mirror output at N = 0.20 V
   * - tt
     - 1.20 V
     - 27 °C
     - low
     - 2.18
     - 4.01
     - 0.00
     - 2.93
     - 193.09 to 200.80
     - the same

The resistor rows hold at every crossing. The largest V/I deviation, 6.89 % at ff and -40 °C, lies near the 6.56 % of sf_cold. At -40 °C the 50 mV span is 2.5 U_T against 1.6 U_T at 85 °C, and the deviation grows with V/U_T. R0 stays between 1.78 and 2.59 MΩ.

Margin at ff, 85 °C and 1.14 V
------------------------------

The first sizing of the cascodes, two fingers of 1/0.35 µm in series, failed this crossing. Its ff_low_supply run, on the first release before its cascodes were resized, gave a margin of -36.48 mV. At N = 0.40 V both pair devices were short of 4 U_T, because the cascodes ran so deep in weak inversion that the fold nodes fell about 0.42 V below the supply, while the tail follows N. The cascodes were then resized to two fingers of 0.75/0.5 µm in series, which need a larger VSG and so raise the fold nodes. The redrawn follower keeps that size. It was chosen from a sweep of cascode sizes on the schematic whose deck was not kept, so no figure of that sweep is given here.

The ff_low_supply run above gives the present follower a margin of 39.91 mV at this crossing. Its limiting device is now the current source on F1 at N = 0.20 V, and the pair keeps more margin at N = 0.40 V. The crossing is kept as the row follower_margin_ff_low_supply, so CI fails any later change that takes this margin below zero again.

Passive corners
---------------

Neither the follower, the resistor half nor the bias cell contains a kit resistor or capacitor. Their extracted netlists hold transistors and plain wiring capacitors only, so a passive corner could reach them only through parameters that the transistor models share with the passive models. The runs at tt_high and tt_low printed the same figures as the run at tt for all three benches. Their simulator logs (run.log) equal those of the tt runs line by line apart from the title, and the resistor sweeps (hres.txt) are equal, so every operating point is the same to the last printed digit. The passive corners do not reach these cells.
