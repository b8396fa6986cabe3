CORNERS = ("tt", "ss", "ff")
MODES = {0: 30, 1: 31}
SWEEP_POINTS = 6  # targets across one band step, each corner
RESET_STATES = ("idle", "bias", "search", "neighbour", "trim", "close", "wait", "locked", "fail")
RACES_NS = (0.6, -0.6)  # fb4 behind or ahead of the Johnson state
COHERENT_RACES_NS = (0.0,) + RACES_NS
COHERENT_OFFSETS_PS = (0.0, 20.0, -20.0)
KICKS_V = (0.25, -0.25)
DRIFTS_HZ = (-150e6, 150e6)
OUTSIDE_HZ = (1.2e9, -1.2e9)
RESTART_NS = (2.0, 12.0)  # clk back after ref_lost rises, inside one fb4 cycle
# case names of test_ctrl.py, one a cocotb test or parametrized instance
CASE_COUNT = (len(CORNERS) * len(MODES) + len(CORNERS) * SWEEP_POINTS + len(OUTSIDE_HZ) + len(MODES) * len(RACES_NS)
              + len(COHERENT_OFFSETS_PS) * len(COHERENT_RACES_NS) + len(KICKS_V) + len(DRIFTS_HZ) + 2 + 1
              + len(RESTART_NS) + 1 + len(RESET_STATES) + 1 + 1 + 1 + 1)
