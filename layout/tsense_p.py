# ==============================================================================
#  tsense_p.py    block B rows and devices
# ==============================================================================

from .floorplan import Rows, main

ROWS = Rows(
    mirror   = ("M4N", "M5N"),
    cascode  = ("M4NC", "M5NC"),
    bias     = "MBN",
    holder   = "MSN",
    stack    = ("MBP", "M1P", "MSP"),
    upper    = "M2P",
    lower    = "M3P",
    injector = "MSI",
)

if __name__ == "__main__":
    main("tsense_p", ROWS, "block B")
