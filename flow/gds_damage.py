# KLayout batch: two copies of a merged GDS, each with one isolated met1 bar
# added in the top cell, for the block DRC gate (met1 width, m1.1):
#   klayout -b -r flow/gds_damage.py -rd input=IN.gds -rd top=TOP \
#     -rd past=PAST.gds -rd at=AT.gds -rd width=W -rd grid=G -rd area=A
#   past: the bar one grid step narrower than the width rule W (W - G): both
#         DRC decks must report the width rule and nothing else;
#   at:   the same bar exactly W wide: both decks must report nothing.
# W, G and A (met1 minimum area, m1.6) come from tech/rules.tcl (the caller,
# igdar::met1_bars). The bar is long enough that the narrower one still has
# twice the minimum area, so only the width rule can be broken, and it sits
# where no met1, mcon or via shape lies within CLEAR um of it (scanned from
# the lower left corner of the top cell), so no spacing or enclosure rule
# applies (the cells' wells, implants and FEOL layers beneath are not met1's).
import math
import pya

CLEAR = 1.0   # um of empty space around the bar (a test choice)
# the layers met1's rules relate met1 to: met1 itself (drawing, pin), mcon
# below it, via above it; nothing of these lies within CLEAR of the bar
METAL1_RULED = ((68, 20), (68, 16), (67, 44), (68, 44))

ly = pya.Layout()
ly.read(input)
topc = ly.cell(top)
dbu = ly.dbu
W, G, A = float(width), float(grid), float(area)
d = lambda v: int(round(v / dbu))
L = math.ceil(2 * A / (W - G) / G - 1e-9) * G
everything = pya.Region()
for ld in METAL1_RULED:
    li = ly.find_layer(*ld)
    if li is not None:
        everything += pya.Region(topc.begin_shapes_rec(li))
everything.merge()
bb = topc.bbox()
step = d(0.5)
spot = None
y = bb.bottom + d(CLEAR)
while spot is None and y + d(W + CLEAR) <= bb.top:
    x = bb.left + d(CLEAR)
    while x + d(L + CLEAR) <= bb.right:
        probe = pya.Region(pya.Box(x, y, x + d(L), y + d(W))).sized(d(CLEAR))
        if everything.interacting(probe).is_empty():
            spot = (x, y)
            break
        x += step
    y += step
if spot is None:
    raise RuntimeError("no empty spot for a %.3f x %.3f um met1 bar with %.1f um clearance in %s" % (L, W, CLEAR, top))
x, y = spot
met1 = ly.layer(68, 20)
for out, w in ((past, W - G), (at, W)):
    bar = topc.shapes(met1).insert(pya.Box(x, y, x + d(L), y + d(w)))
    ly.write(out)
    topc.shapes(met1).erase(bar)
print("IGDAR-OK %.3f um long at (%.3f, %.3f)" % (L, x * dbu, y * dbu))
