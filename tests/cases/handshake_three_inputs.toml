# A three-input C-element's description: the handshake harness takes two inputs and
# must refuse it with one line.
kind = "state-holding"
rows = 1

[pins]
A    = "input data"
B    = "input data"
C    = "input data"
Y    = "output data"
VPWR = "inout supply power"
VGND = "inout supply ground"
VPB  = "inout supply nwell"
VNB  = "inout supply pwell"

[statetable]
inputs = "A B C"
state  = "Y"
table  = """
L L L : - : L
H H H : - : H
L L H : - : N
L H L : - : N
L H H : - : N
H L L : - : N
H L H : - : N
H H L : - : N
"""
