# A cell for the crosscheck's state finder: Y holds at every input, so no input
# sequence can set it from an unknown start (tests/test_crosscheck.py).
kind = "state-holding"
rows = 1

[pins]
A    = "input data"
Y    = "output data"
VPWR = "inout supply power"
VGND = "inout supply ground"
VPB  = "inout supply nwell"
VNB  = "inout supply pwell"

[statetable]
inputs = "A"
state  = "Y"
table  = """
L : - : N
H : - : N
"""
