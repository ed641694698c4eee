# ==============================================================================
#  mirror_3_1.toml    block A first start point, mirror at 3:1
# ==============================================================================

# The first start point of block A (doc/tsense_n_start.rst) with only the mirror counts
# changed: 3:1, both counts odd, so each unit is drawn as two halves.

block = "tsense_n"
kit   = "sky130"

# ------------------------------------------------------------------------------
#  Core
# ------------------------------------------------------------------------------

[device.M1]
type   = "nfet"
w      = 0.42
l      = 15
series = 2

[device.M2]
type = "nfet"
w    = 1.0
l    = 2.5

[device.M3]
type = "nfet"
w    = 1.0
l    = 2.5

# ------------------------------------------------------------------------------
#  Cascoded PMOS mirror
# ------------------------------------------------------------------------------

# M4 and M5 are a and b fingers of one unit (w, l), 1 to 8 each, so I2/I1 is
# a/b and the row is drawn in common centroid. The cascodes M4C and M5C take
# the same counts on a unit of their own. Two fingers each (1:1) draw ABBA.

# At 2 um the cascodes added up to 15 nA of impact-ionisation current into VO2
# at ff, 100 C, growing with VDD (5 mV on OUT from 3.0 to 3.6 V); 4 um leaves
# 0.2 mV.

[device.M4]
type    = "pfet"
w       = 2.0
l       = 4.0
fingers = 3

[device.M5]
type    = "pfet"
w       = 2.0
l       = 4.0
fingers = 1

[device.M4C]
type    = "pfet"
w       = 2.0
l       = 4.0
fingers = 3

[device.M5C]
type    = "pfet"
w       = 2.0
l       = 4.0
fingers = 1

# ------------------------------------------------------------------------------
#  Cascode bias branch
# ------------------------------------------------------------------------------

# MBN copies I1 at a quarter with four times the units of M1. MBP runs at a
# lower current density than M5C so that VBP leaves M4 about 0.3 V of VSD.

[device.MBN]
type   = "nfet"
w      = 0.42
l      = 15
series = 8

[device.MBP]
type = "pfet"
w    = 0.42
l    = 17.5

# ------------------------------------------------------------------------------
#  Start-up branch
# ------------------------------------------------------------------------------

# MSP pulls SN high while VO2 is low, and MSI then drives VO2. Once the core
# runs, MSN (a copy of M1 at twice I1) holds SN near VSS and MSI is off.

[device.MSI]
type = "nfet"
w    = 0.42
l    = 2.0

[device.MSN]
type   = "nfet"
w      = 0.42
l      = 15
series = 1

[device.MSP]
type   = "pfet"
w      = 0.42
l      = 20
series = 4
