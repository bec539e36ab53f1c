import sys

import klayout.db as db

from shared import TGATE, layout, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tgate.gds"

# the transmission gate that both integrators place, alone, with each port labelled on its met1 strap, so that a
# bench that loads a driver with switches (benches/clockdrv.sp) holds drawn cells alone
label = layout.layer(68, 5)
for net, level in TGATE["straps"]:
    TGATE["cell"].shapes(label).insert(db.DText(net, db.DTrans(0.3, level)))

write(TGATE["cell"], OUTPUT)
box = TGATE["cell"].dbbox()
print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um")
