# A divider's cell data cut short inside a list: reading it must fail.
name = "ixo_div2_1"
ports = ["CLK", "Q", "VDD",
