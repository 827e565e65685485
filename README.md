# punchgrid

rnet16 is a one-dimensional resistive smoothing network of 16 nodes on sky130A, supplied from 1.2 V. Each node ties its input S to the node through a transconductance stage of conductance G, connects to its two neighbours through transistor horizontal resistors R, and buffers the node voltage to its output with a unity-gain follower. The network replaces every input by a local average over L = 1/sqrt(R·G) nodes. A 4-bit code per node, held in a contact-programmed ROM, switches the legs of the node's bias mirrors and so sets G node by node. The cells are composed in Python from a library of layout primitives, each a Jinja2 SPICE template and a generator of Magic Tcl.

## Building and testing

Two commands are needed on a fresh machine.

| command | what it does |
| --- | --- |
| `make` | Creates the virtual environment build/venv from python3.11 with the pinned packages of pyproject.toml, renders every netlist and Magic script into build/spice and build/tcl, draws every cell with Magic into build/mag and runs `signoff run signoff/rnet16.toml`. |
| `make test` | Does the same set-up and build, then runs the unit tests in tests/ and the same sign-off. It fails when either of them fails. |

The steps can also be run alone with `make install`, `make render`, `make layout`, `make unit` and `make signoff`, and `make clean` removes build/. The Magic log of each cell is kept in build/log/magic, and sign-off writes its report to build/signoff/rnet16/report.json.

The last line that sign-off prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN also exits with 0, so `make` and CI pass, but it means that some checks still fail and every one of them is listed as an open item.

.ci/run installs python3.11, python3.11-venv, make and rsync with apt-get when they are missing and stops when a tool below is missing. It then runs `make install` and `make layout`, calls `make test`, prints signoff/pending and the minutes of each step, and fails when the unit tests fail, when sign-off ends in anything but PASS or OPEN, or when signoff/pending is missing.

## Tools

| tool | use |
| --- | --- |
| signoff | the installed sign-off command, which judges DRC, LVS, extraction and the specification rows |
| magic | draws every layout in batch with the PDK's device generators |
| ngspice | runs the benches (ngspice-45) |
| klayout, netgen | DRC and LVS inside sign-off |
| sky130A PDK | under PDK_ROOT, which defaults to /opt/pdk |
| python3.11 | the virtual environment with Jinja2, NumPy and pytest |

## Repository

| path | contents |
| --- | --- |
| punchgrid/primitives | layout primitives, each a Python generator with its SPICE template |
| punchgrid/cells | the cells of the node and the network, composed from the primitives |
| benches | ngspice decks that sign-off runs; rom_pattern.sp is written by `python3 -m punchgrid.rom deck` |
| codes | ROM code tables, one row a node, bit 0 first |
| signoff | rnet16.toml, the locked rnet16.limits.toml and the list of open items |
| tests | unit tests, with their inputs in cases, files from elsewhere in fixtures and planted-fault patches in faults |
| doc | documents in reStructuredText, among them the design review table |
| build | ignored output: the virtual environment, rendered netlists and scripts, layouts, logs and sign-off runs |

## Open items

Checks that still fail are listed in signoff/pending, one row each with its key and reason. Sign-off still runs and prints those checks. A row is removed once nothing under it fails.
