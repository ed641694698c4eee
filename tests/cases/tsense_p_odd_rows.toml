# ==============================================================================
#  tsense_p_odd_rows.toml    block B start point with odd rows
# ==============================================================================

# Block B's start point with a 3:1 mirror, both counts odd, so each unit is
# drawn as two halves, and a bias diode MBN of one unit, whose drain ends on
# the right of its row. The start point has a 4:1 mirror and two MBN units.

block = "tsense_p"
kit   = "sky130"

[device.M1P]
type   = "pfet"
w      = 0.42
l      = 5
series = 12

[device.M2P]
type = "pfet"
w    = 10.0
l    = 2.5

[device.M3P]
type = "pfet"
w    = 5.0
l    = 2.5

[device.M4N]
type    = "nfet"
w       = 4.0
l       = 4.0
fingers = 3

[device.M5N]
type    = "nfet"
w       = 4.0
l       = 4.0
fingers = 1

[device.M4NC]
type    = "nfet"
w       = 4.0
l       = 4.0
fingers = 3

[device.M5NC]
type    = "nfet"
w       = 4.0
l       = 4.0
fingers = 1

[device.MBP]
type   = "pfet"
w      = 0.42
l      = 5
series = 48

[device.MBN]
type   = "nfet"
w      = 0.84
l      = 20
series = 1

[device.MSI]
type = "pfet"
w    = 0.42
l    = 2.0

[device.MSP]
type = "pfet"
w    = 0.42
l    = 5

[device.MSN]
type   = "nfet"
w      = 0.42
l      = 20
series = 4
