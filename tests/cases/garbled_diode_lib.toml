# An edit of the kit's diodes.lib that puts code in the island junction's capacitance expression
old = "+cj=70.13e-18"
new = "+cj='70.13e-18;import os'"
says = "unexpected expression"
