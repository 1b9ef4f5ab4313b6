# errnull_hs_mux layout

import sys

from errnull_mux import draw

# The low-side mux with its normal-mode and short PMOS switches widened for inputs near VDD
HIGH_SIDE = {
    "M2": (4, 0.4),  # NETP and NETN near VDD, about 1 kOhm
    "M10": (10, 0.4, 2),  # the short near VDD, about 0.5 kOhm
}

draw("errnull_hs_mux", HIGH_SIDE, sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
