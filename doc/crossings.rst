Corner crossings of rnet16
==========================

The five corners of the specification tie each process corner to one supply, one temperature and one passive corner. The crossings are the combinations inside the specified ranges that those five leave out: ss at 85 °C and 1.14 V, ff at 85 °C and 1.14 V, ff at -40 °C and 1.26 V, and tt with high and with low resistors and capacitors. They are run for each block outside CI, with its shortest bench, on the extracted netlist. The follower rnet16_follower is the only cell built so far, so the headroom bench headroom_follower is the one run here, and its rows follower_tracking and follower_margin are judged at each crossing. The crossing ff at 85 °C and 1.14 V is also the row follower_margin_ff_low_supply of signoff/rnet16.toml, so CI runs it with every headroom run.

Configuration
-------------

Three crossings are corners of the specification with the temperature or the supply changed by ``--at``. The tt crossings with high and with low passives are no such corner, so signoff/crossings.toml includes signoff/rnet16.toml and adds two corners, tt_high and tt_low, at tt, 1.2 V and 27 °C with resistors and capacitors both high or both low. ``signoff validate signoff/crossings.toml`` accepts it. Every corner of signoff/rnet16.toml is also a corner of signoff/crossings.toml, so all runs below use the same configuration and the same extracted netlist.

The crossings are run with these commands, each on the extracted netlist:

.. code-block:: sh

   export PATH=$PWD/build/venv/bin:$PATH
   signoff sim signoff/crossings.toml headroom_follower --corner ss_cold --at temp=85 -j 2 --out build/signoff/crossings/ss_hot
   signoff sim signoff/crossings.toml headroom_follower --corner ff_hot --at vdd=1.14 -j 2 --out build/signoff/crossings/ff_low_supply
   signoff sim signoff/crossings.toml headroom_follower --corner ff_hot --at temp=-40 -j 2 --out build/signoff/crossings/ff_cold
   signoff sim signoff/crossings.toml headroom_follower --corner tt_high,tt_low -j 2 --out build/signoff/crossings/tt_passives
   signoff sim signoff/crossings.toml headroom_follower --corner tt -j 2 --out build/signoff/crossings/tt

The first line of each run's deck (run.sp) confirms the process, supply, temperature and passive corner that the run used. The row follower_margin_ff_low_supply keeps its supply of 1.14 V when ``--corner`` replaces its corner, so each run also prints that row at the named corner with 1.14 V. The ff_cold run thereby also gave ff at -40 °C and 1.14 V, with a margin of 64.30 mV.

Results
-------

The margin is the VDS of a device minus what it needs, which is 4 U_T below threshold (123.5 mV at 85 °C, 80.4 mV at -40 °C) and the overdrive plus 50 mV above threshold. The limiting device is the one that the post script names in post.log, and the supply current is the largest over the input sweep.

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
     - 0.596
     - 49.67
     - 57.71
     - current source on F1 (4 in series, F1 to VDD) at N = 0.20 V, VSD 281.1 mV, needs 231.4 mV
   * - ff
     - 1.14 V
     - 85 °C
     - low
     - 0.533
     - 51.16
     - 60.47
     - pair device on the N side (T to F1) at N = 0.40 V, VDS 174.6 mV, needs 123.5 mV
   * - ff
     - 1.26 V
     - -40 °C
     - low
     - 0.562
     - 61.71
     - 59.28
     - current source on F1 at N = 0.20 V, VSD 265.8 mV, needs 204.1 mV
   * - tt
     - 1.20 V
     - 27 °C
     - high
     - 0.547
     - 62.11
     - 58.41
     - current source on F1 at N = 0.20 V, VSD 279.2 mV, needs 217.1 mV
   * - tt
     - 1.20 V
     - 27 °C
     - low
     - 0.547
     - 62.11
     - 58.41
     - the same

follower_tracking and follower_margin hold at every crossing.

Margin at ff, 85 °C and 1.14 V
------------------------------

The first sizing of the cascodes, two fingers of 1/0.35 µm in series, failed this crossing. Its ff_low_supply run gave a margin of -36.48 mV. At N = 0.40 V both pair devices were short of 4 U_T, because the cascodes ran so deep in weak inversion that the fold nodes fell about 0.42 V below the supply, while the tail follows N. The cascodes were then resized to two fingers of 0.75/0.5 µm in series, which need a larger VSG and so raise the fold nodes. Twelve cascode sizes were swept on the schematic, each two in series (1/0.35, 0.42/0.5, 0.42/0.75, 0.5/1, 1/1.5, 0.6/0.5, 0.7/0.5, 0.8/0.45, 0.5/0.4, 0.75/0.5, 0.7/0.45 and 0.8/0.5 µm), and 0.75/0.5 µm gave the largest worst-case margin over the five corners and the three supply and temperature crossings, 49.3 mV.

With this sizing, an operating point of the extracted netlist at the crossing with N = 0.40 V gives F1 = 0.810 V and T = 0.636 V, so the fold node sits 0.330 V below the supply. The pair device on the N side has VDS = 174.6 mV and the feedback device 175.1 mV, both in weak inversion against the 123.5 mV that they need. Over the input sweep of the ff_low_supply run the current source on F1 limits the margin up to N = 0.36 V (73.06 to 76.48 mV), the feedback device at 0.38 V (67.78 mV) and the pair device on the N side at 0.40 V (51.16 mV). The crossing is kept as the row follower_margin_ff_low_supply, so CI fails any later change that takes this margin below zero again.

Passive corners
---------------

The follower contains no kit resistor or capacitor. Its extracted netlist holds transistors and plain wiring capacitors only, so a passive corner could reach it only through parameters that the transistor models share with the passive models. The run at tt_high and tt_low printed the same tracking error, margin and supply current as the run at tt. Their simulator logs (run.log) also equal that of the tt run line by line, apart from the title, so every VGS, VDS, Vth and drain current of their 11 operating points is the same to the last printed digit. The passive corners do not reach the follower.
