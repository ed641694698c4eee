# ==============================================================================
#  mirror_7_1.toml    block A sized point, mirror at 7:1
# ==============================================================================

# Block A's sized table of main 18810f7 with only the mirror counts changed to
# 7:1, a ratio whose supply current passes the search's 3.0 uA at tt, 27 C
# ("lirtas design review, first release", section 7, E-R2).

block = "tsense_n"
kit   = "sky130"

# ------------------------------------------------------------------------------
#  Core
# ------------------------------------------------------------------------------

[device.M1]
type   = "nfet"
w      = 0.42
l      = 15
series = 4

[device.M2]
type = "nfet"
w    = 3.685
l    = 2.5

[device.M3]
type = "nfet"
w    = 0.525
l    = 2.5

# ------------------------------------------------------------------------------
#  Cascoded PMOS mirror
# ------------------------------------------------------------------------------

[device.M4]
type    = "pfet"
w       = 8.0
l       = 4.0
fingers = 7

[device.M5]
type    = "pfet"
w       = 8.0
l       = 4.0
fingers = 1

[device.M4C]
type    = "pfet"
w       = 5.27
l       = 4.0
fingers = 7

[device.M5C]
type    = "pfet"
w       = 5.27
l       = 4.0
fingers = 1

# ------------------------------------------------------------------------------
#  Cascode bias branch
# ------------------------------------------------------------------------------

[device.MBN]
type   = "nfet"
w      = 0.42
l      = 15
series = 16

[device.MBP]
type = "pfet"
w    = 1.335
l    = 17.5

# ------------------------------------------------------------------------------
#  Start-up branch
# ------------------------------------------------------------------------------

[device.MSI]
type = "nfet"
w    = 0.42
l    = 2.0

[device.MSN]
type   = "nfet"
w      = 0.6
l      = 15
series = 2

[device.MSP]
type   = "pfet"
w      = 0.42
l      = 3.5
series = 5
