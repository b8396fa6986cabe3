CORNERS = ("tt", "ss", "ff")
MODES = {0: 30, 1: 31}
SWEEP_POINTS = 6  # targets across one band step, each corner
RESET_STATES = ("idle", "bias", "search", "neighbour", "trim", "close", "wait", "locked", "fail")
RACE_NS = 0.6
COHERENT_OFFSETS_PS = (0.0, 20.0, -20.0)
KICKS_V = (0.25, -0.25)
DRIFTS_HZ = (-150e6, 150e6)
OUTSIDE_HZ = (1.2e9, -1.2e9)
# case names of test_ctrl.py, one a cocotb test or parametrized instance
CASE_COUNT = (len(CORNERS) * len(MODES) + len(CORNERS) * SWEEP_POINTS + len(OUTSIDE_HZ) + len(MODES)
              + len(COHERENT_OFFSETS_PS) * 2 + len(KICKS_V) + len(DRIFTS_HZ) + 2 + 1 + 1 + len(RESET_STATES) + 1 + 1)
