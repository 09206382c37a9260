# Edits of the committed cells/canrx_bias.spice, each a regular expression over its lines and the replacement

[[edit]]
name = "startup_named"
pattern = '^XMCP1 '
replace = 'XMS9 '

[[edit]]
name = "no_xmcp1"
pattern = '^XMCP1 .*\n'
replace = ''

[[edit]]
name = "no_diode"
pattern = '^XMB1 .*\n'
replace = ''
