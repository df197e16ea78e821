# ----------------------------------------------------------------------------
# logic_outputs.py       hand-written simulator output of the logic benches
# ----------------------------------------------------------------------------

BENCH_TWO_FAIL = """\
nominal                  ok    trip 91    latched 91, pass 1
trip_at_240              FAIL  trip 240   at latch: count 239 pass 1, expected 240 1
trip_at_241              ok    trip 241   latched 241, pass 0
no_trip                  FAIL  trip none  end of window: count 44 pass 0, expected 255 0
failures = 2
tb/tmode_tb.sv:389: $finish called at 3138895000 (1ps)
"""

RESET_ONE = """\
reset, unknown clock and inputs   1 unknown bits
reset, clock and inputs toggling  0 unknown bits
released, count to trip          0 unknown bits, count 50, pass 1
unknown_outputs = 1
tb/tmode_reset_tb.sv:111: $finish called at 35341500 (1ps)
"""
