# A divider whose next state names IQX, which is neither an input nor the stored state: reading it must fail.
name = "ixo_div2_1"
family = "tspc"
ports = ["CLK", "Q", "VDD", "VSS"]
clock = "CLK"
inputs = []
outputs = ["Q"]
next_state = "!IQX"
clock_max_transition_ns = 0.14
