# node pitch and the heights at which the global lines cross a cell's side edges, in nm
PITCH = 24_000
LINES = {"IREFF": 9_525, "VBP": 10_225}


def line_track(name):
    return LINES[name]
