# ==============================================================================
#  tsense_p_mirror_break.toml    block B table, cascode off the mirror count
# ==============================================================================

# M4NC has three fingers where M4N has four.

block = "tsense_p"
kit   = "sky130"

# ------------------------------------------------------------------------------
#  Core
# ------------------------------------------------------------------------------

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

# ------------------------------------------------------------------------------
#  Cascoded NMOS mirror
# ------------------------------------------------------------------------------

[device.M4N]
type    = "nfet"
w       = 4.0
l       = 4.0
fingers = 4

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

# ------------------------------------------------------------------------------
#  Cascode bias branch
# ------------------------------------------------------------------------------

[device.MBP]
type   = "pfet"
w      = 0.42
l      = 5
series = 48

[device.MBN]
type   = "nfet"
w      = 0.42
l      = 20
series = 2

# ------------------------------------------------------------------------------
#  Start-up branch
# ------------------------------------------------------------------------------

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
