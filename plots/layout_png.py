# ----------------------------------------------------------------------------
# layout_png.py    PNG picture of one drawn leaf
# ----------------------------------------------------------------------------
import os
import pya

# --- Picture ---
LONG_PX  = 800          # longer side, px
PAD_PX   = 12           # frame around the cell, px
TOP_PX   = 28           # band for the size arrow, px
BOT_PX   = 34           # band for the scale bar, px
CHAR_PX  = 8            # label font: width of a character, px
LINE_PX  = 13           # and a line pitch
LEAD_PX  = 4            # label right of its point
MOVES    = 12           # moves of a label to clear the others
BG       = "#ffffff"    # background
FG       = "#000000"    # labels, size, scale bar
LYP      = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# --- Inputs (pya globals from -rd) ---
gds = globals().get("gds")
out = globals().get("out")
if not gds or not out:
    raise RuntimeError("layout_png.py: give -rd gds=CELL.gds -rd out=CELL.png")
lyp = os.path.join(os.environ["PDK_ROOT"], LYP)
for path in (gds, lyp):
    if not os.path.isfile(path):
        raise RuntimeError("layout_png.py: no file %s" % path)

# --- View ---
view = pya.LayoutView()
for key, value in (("background-color", BG),
                   ("grid-visible",     "true"),   # for its scale bar only
                   ("grid-show-ruler",  "true"),
                   ("grid-ruler-color", FG),
                   ("grid-style0",      "invisible"),
                   ("grid-style1",      "invisible"),
                   ("grid-style2",      "invisible"),
                   ("text-visible",     "false"),  # labels drawn over all layers below
                   ("ruler-color",      FG),
                   ("ruler-halo",       "true")):
    view.set_config(key, value)
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()

# --- Cell and frame ---
ly = view.cellview(0).layout()
tops = ly.top_cells()
if len(tops) != 1:
    raise RuntimeError("layout_png.py: %d top cells in %s" % (len(tops), gds))
top = tops[0]
view.select_cell(top.cell_index(), 0)
box = top.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    raise RuntimeError("layout_png.py: cell %s is empty" % top.name)
scale = min((LONG_PX - 2 * PAD_PX) / box.width(),
            (LONG_PX - 2 * PAD_PX - TOP_PX - BOT_PX) / box.height())   # px per um
frame = pya.DBox(box.left - PAD_PX / scale, box.bottom - (PAD_PX + BOT_PX) / scale,
                 box.right + PAD_PX / scale, box.top + (PAD_PX + TOP_PX) / scale)
w_px = int(round(frame.width() * scale))
h_px = int(round(frame.height() * scale))
view.zoom_box(frame)

# --- Labels, close ones moved apart on leaders ---
labels = set()                                    # one per name and place (pin and text layers)
for li in ly.layer_indexes():
    for shape in top.shapes(li).each(pya.Shapes.STexts):
        at = shape.dtext.position()
        labels.add((-at.y, at.x, shape.text_string))
placed = []                                       # text boxes so far, px
for negy, x, name in sorted(labels):              # top down
    tx, ty = x * scale + LEAD_PX, -negy * scale
    for _ in range(MOVES):
        tbox = pya.DBox(tx, ty - LINE_PX / 2, tx + CHAR_PX * len(name), ty + LINE_PX / 2)
        hit = [other for other in placed if tbox.overlaps(other)]
        if not hit:
            break
        ty = min(other.bottom for other in hit) - LINE_PX / 2   # just below the ones it hits
    placed.append(tbox)
    tag = pya.Annotation()
    tag.fmt = name
    tag.p1 = pya.DPoint(x, -negy)
    tag.p2 = pya.DPoint(tx / scale, ty / scale)
    tag.style = pya.Annotation.StyleLine
    tag.outline = pya.Annotation.OutlineDiag
    tag.main_position = pya.Annotation.PositionP2
    tag.main_xalign, tag.main_yalign = pya.Annotation.AlignLeft, pya.Annotation.AlignCenter
    view.insert_annotation(tag)

# --- Size, arrow over the top edge ---
ant = pya.Annotation()
ant.fmt = "%s  %.2f x %.2f um" % (top.name, box.width(), box.height())
ant.p1 = pya.DPoint(box.left, box.top + (PAD_PX + 4) / scale)
ant.p2 = pya.DPoint(box.right, box.top + (PAD_PX + 4) / scale)
ant.style = pya.Annotation.StyleArrowBoth
ant.outline = pya.Annotation.OutlineDiag
ant.main_position = pya.Annotation.PositionCenter
view.insert_annotation(ant)

# --- Write ---
if os.path.dirname(out):
    os.makedirs(os.path.dirname(out), exist_ok=True)
view.save_image_with_options(out, w_px, h_px, 0, 1, 0, frame, False)
if not os.path.isfile(out) or os.path.getsize(out) == 0:
    raise RuntimeError("layout_png.py: no picture written to %s" % out)
print("layout_png.py: %s %.2f x %.2f um -> %s (%d x %d px)"
      % (top.name, box.width(), box.height(), out, w_px, h_px))
