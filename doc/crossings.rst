Corner crossings of rnet16
==========================

The five corners of the specification tie each process corner to one supply, one temperature and one passive corner. The crossings are the combinations inside the specified ranges that those five leave out: ss at 85 °C and 1.14 V, ff at 85 °C and 1.14 V, ff at -40 °C and 1.26 V, and tt with high and with low resistors and capacitors. They are run for each block outside CI, with its shortest bench, on the extracted netlist. The follower rnet16_follower and its bias cell rnet16_bias are the only cells built so far, so the headroom bench headroom_follower is the one run here, and its rows follower_tracking and follower_margin are judged at each crossing. The crossing ff at 85 °C and 1.14 V is also the row follower_margin_ff_low_supply of signoff/rnet16.toml, so CI runs it with every headroom run.

In the headroom bench the follower is fed by rnet16_bias. The bench drives 80 nA into IREFF, which sets the tail of the follower, and the bias cell sinks 20 nA from its PMOS diode to set VBP for the current sources and cascodes. The supply current in the results is that of the bench's supply source, so it includes the bias cell's 80 nA reference and its 20 nA VBP branch as well as the current of the follower.

Configuration
-------------

Three crossings are corners of the specification with the temperature or the supply changed by ``--at``. The tt crossings with high and with low passives are no such corner, so signoff/crossings.toml includes signoff/rnet16.toml and adds two corners, tt_high and tt_low, at tt, 1.2 V and 27 °C with resistors and capacitors both high or both low. ``signoff validate signoff/crossings.toml`` accepts it. Every corner of signoff/rnet16.toml is also a corner of signoff/crossings.toml, so all runs below use the same configuration and the same extracted netlist.

The crossings are run with these commands, each on the extracted netlist:

.. code-block:: sh

   export PATH=$PWD/build/venv/bin:$PATH
   signoff sim signoff/crossings.toml headroom_follower --corner ss_cold --at temp=85 -j 2 --out build/signoff/helper3/crossings/ss_hot
   signoff sim signoff/crossings.toml headroom_follower --corner ff_hot --at vdd=1.14 -j 2 --out build/signoff/helper3/crossings/ff_low_supply
   signoff sim signoff/crossings.toml headroom_follower --corner ff_hot --at temp=-40 -j 2 --out build/signoff/helper3/crossings/ff_cold
   signoff sim signoff/crossings.toml headroom_follower --corner tt_high,tt_low -j 2 --out build/signoff/helper3/crossings/tt_passives
   signoff sim signoff/crossings.toml headroom_follower --corner tt -j 2 --out build/signoff/helper3/crossings/tt

The first line of each run's deck (run.sp) confirms the process, supply, temperature and passive corner that the run used. The row follower_margin_ff_low_supply keeps its supply of 1.14 V when ``--corner`` replaces its corner, so each run also prints that row at the named corner with 1.14 V. The ff_cold run thereby also gave ff at -40 °C and 1.14 V, with a margin of 63.23 mV.

Results
-------

The margin is the VDS of a device minus what it needs, which is 4 U_T below threshold (123.5 mV at 85 °C, 80.4 mV at -40 °C) and the overdrive plus 50 mV above threshold. The limiting device is the one that the post script names in post.log, and the supply current is the largest over the input sweep, from the line that the deck prints in run.log.

.. list-table::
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
     - 0.792
     - 48.80
     - 144.24
     - current source on F1 (4 in series, VDD to F1) at N = 0.20 V, VSD 281.7 mV, needs 232.9 mV
   * - ff
     - 1.14 V
     - 85 °C
     - low
     - 0.681
     - 58.18
     - 147.99
     - pair device on the N side (T to F1) at N = 0.40 V, VDS 181.6 mV, needs 123.5 mV
   * - ff
     - 1.26 V
     - -40 °C
     - low
     - 0.918
     - 59.90
     - 146.07
     - current source on F1 at N = 0.20 V, VSD 265.0 mV, needs 205.1 mV
   * - tt
     - 1.20 V
     - 27 °C
     - high
     - 0.813
     - 60.37
     - 145.20
     - current source on F1 at N = 0.20 V, VSD 279.0 mV, needs 218.7 mV
   * - tt
     - 1.20 V
     - 27 °C
     - low
     - 0.813
     - 60.37
     - 145.20
     - the same

follower_tracking and follower_margin hold at every crossing. The smallest margin, 48.80 mV, is at ss and 85 °C, where the current source on F1 needs the largest overdrive.

Margin at ff, 85 °C and 1.14 V
------------------------------

The first sizing of the cascodes, two fingers of 1/0.35 µm in series, failed this crossing. Its ff_low_supply run, on the first release before its cascodes were resized, gave a margin of -36.48 mV. At N = 0.40 V both pair devices were short of 4 U_T, because the cascodes ran so deep in weak inversion that the fold nodes fell about 0.42 V below the supply, while the tail follows N. The cascodes were then resized to two fingers of 0.75/0.5 µm in series, which need a larger VSG and so raise the fold nodes. The redrawn follower keeps that size. It was chosen from a sweep of cascode sizes on the schematic whose deck was not kept, so no figure of that sweep is given here.

The ff_low_supply run above gives the redrawn follower a margin of 58.18 mV at this crossing. Its operating point at N = 0.40 V (the device table after "headroom point 0.40" in run.log) gives the N-side pair device VGS = -226.7 mV and VDS = 181.6 mV, so T is at 0.627 V and F1 at 0.808 V, and the fold node sits 0.332 V below the supply. The feedback device has VDS = 183.0 mV. Both pair devices are in weak inversion against the 123.5 mV that they need. The crossing is kept as the row follower_margin_ff_low_supply, so CI fails any later change that takes this margin below zero again.

Passive corners
---------------

Neither the follower nor the bias cell contains a kit resistor or capacitor. Their extracted netlists hold transistors and plain wiring capacitors only, so a passive corner could reach them only through parameters that the transistor models share with the passive models. The runs at tt_high and tt_low printed the same tracking error, margin and supply current as the run at tt (0.813 mV, 60.37 mV and 145.20 nA). Their simulator logs (run.log) also equal that of the tt run line by line, apart from the title, so every VGS, VDS, Vth and drain current of their 11 operating points is the same to the last printed digit. The passive corners do not reach the follower or its bias.
