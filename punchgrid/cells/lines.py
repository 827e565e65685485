# node pitch and the heights at which the global lines cross a cell's side edges, in nm
PITCH = 29_700
LINES = {"IREFF": 2_000, "VBP": 9_300}
