# --------------------------------------------------------------------------
# picture.py
# Small PNG of the routed rearm_ctrl
# --------------------------------------------------------------------------
"""Scale the flow's final_all picture to doc/flow_layout.png.

    python3 flow/picture.py [build/flow] [doc/flow_layout.png]
"""

import sys
from pathlib import Path

from PIL import Image

SIZE = 440
COLOURS = 64


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path("build/flow")
    target = Path(argv[2]) if len(argv) > 2 else Path("doc/flow_layout.png")
    found = sorted(work.glob("reports/ihp-sg13g2/rearm_ctrl/*/final_all.webp.png"))
    if not found:
        print(f"picture.py: no final_all picture under {work}; run make flow first", file=sys.stderr)
        return 1
    picture = Image.open(found[0]).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
    # A palette keeps the file small, and no software stamp is written.
    picture.quantize(colors=COLOURS).save(target, optimize=True)
    print(f"wrote {target} from {found[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
