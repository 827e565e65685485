# node pitch and the heights at which the global lines cross a cell's side edges, in nm
PITCH = 29_700
LINES = {"IREFF": 2_000, "VBP": 9_300}

# lines of the resistor half, from its own bottom edge; in the node it sits on top of the follower
HRES_LINES = {"HOFF": 2_400, "HOFF_N": 3_100}

# lines of the input stage, from its own bottom edge; in the node it sits on top of the resistor half
INPUT_LINES = {"IREFG": 1_000}
