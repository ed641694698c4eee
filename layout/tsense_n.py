# ==============================================================================
#  tsense_n.py    block A rows and devices
# ==============================================================================

from .floorplan import Rows, main

ROWS = Rows(
    mirror   = ("M4", "M5"),
    cascode  = ("M4C", "M5C"),
    bias     = "MBP",
    holder   = "MSP",
    stack    = ("MBN", "M1", "MSN"),
    upper    = "M2",
    lower    = "M3",
    injector = "MSI",
)

if __name__ == "__main__":
    main("tsense_n", ROWS, "block A")
