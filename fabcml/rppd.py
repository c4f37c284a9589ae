"""Horizontal rppd resistor"""

# Rule values of sg13g2_tech_default.json, nm
CONTACT = 160            # Cnt.a
CONTACT_SPACE = 180      # Cnt.b
CONTACT_PITCH = CONTACT + CONTACT_SPACE
POLY_OVER_CONTACT = 70   # Cnt.d
BLOCK_TO_CONTACT = 200   # Rppd.c, exactly: min and max SalBlock space to Cont
SALBLOCK_OVER_POLY = 200  # Sal.c
IMPLANT_OVER_POLY = 180  # Rppd.b (pSD.n) and Rppd.d (EXTBlock)
METAL_ENDCAP = 50        # M1.c1
METAL_AREA_HEIGHT = 570  # M1.d: 0.09 um2 on a 0.16 um strip
MIN_WIDTH = 500          # Rppd.a
MIN_LENGTH = 500         # Rppd.e
GRID = 5

# Head: SalBlock edge to contact, contact, poly end cap
HEAD = BLOCK_TO_CONTACT + CONTACT + POLY_OVER_CONTACT
# Block end: head plus the pSD and EXTBlock enclosure of its poly
END = HEAD + IMPLANT_OVER_POLY
# Side: pSD and EXTBlock share the SalBlock edge so the block is one rectangle
SIDE = SALBLOCK_OVER_POLY
# Head pad centre from its block end
PAD_INSET = END - BLOCK_TO_CONTACT - CONTACT // 2


class RppdError(ValueError):
    pass


def block_length(l_nm):
    """Return the x extent of a resistor block of body length l_nm."""
    return l_nm + 2 * END


def block_height(w_nm):
    """Return the y extent of a resistor block of body width w_nm."""
    return w_nm + 2 * SIDE


def rppd_shapes(x0, y_centre, w_nm, l_nm, plus_net, minus_net):
    """Draw an rppd body along x from the block's left edge x0, centred on y_centre.

    Return (shapes, block_length, head_pads) where a shape is (layer, x0, y0, x1, y1, net)
    in nm and head_pads holds the (plus, minus) Metal1 boxes as (x0, y0, x1, y1).
    """
    # Check sizes and grid
    if w_nm < MIN_WIDTH or l_nm < MIN_LENGTH:
        raise RppdError(f"rppd w={w_nm} l={l_nm} nm is under the {MIN_WIDTH} nm minimum (Rppd.a, Rppd.e)")
    if w_nm % (2 * GRID) or l_nm % GRID or x0 % GRID or y_centre % GRID:
        raise RppdError(f"rppd at ({x0}, {y_centre}) w={w_nm} l={l_nm} nm is off the {GRID} nm grid")

    # Place the body between the two SalBlock edges
    body_x0 = x0 + END
    body_x1 = body_x0 + l_nm
    body_y0 = y_centre - w_nm // 2
    body_y1 = y_centre + w_nm // 2
    shapes = [
        ("PolyRes.drawing", body_x0, body_y0, body_x1, body_y1, None),
        ("SalBlock.drawing", body_x0, body_y0 - SIDE, body_x1, body_y1 + SIDE, None),
        ("pSD.drawing", x0, body_y0 - SIDE, x0 + block_length(l_nm), body_y1 + SIDE, None),
        ("EXTBlock.drawing", x0, body_y0 - SIDE, x0 + block_length(l_nm), body_y1 + SIDE, None),
    ]

    # Stack contacts across the width, centred
    count = max(1, (w_nm - 2 * POLY_OVER_CONTACT + CONTACT_SPACE) // CONTACT_PITCH)
    first = y_centre - (count * CONTACT_PITCH - CONTACT_SPACE) // 2
    rows = [(first + k * CONTACT_PITCH, first + k * CONTACT_PITCH + CONTACT) for k in range(count)]

    # Draw both heads: poly, contacts and a Metal1 strip
    pads = []
    for net, head_x0, contact_x0 in (
            (plus_net, body_x0 - HEAD, body_x0 - BLOCK_TO_CONTACT - CONTACT),
            (minus_net, body_x1, body_x1 + BLOCK_TO_CONTACT)):
        shapes.append(("GatPoly.drawing", head_x0, body_y0, head_x0 + HEAD, body_y1, net))
        for cut_y0, cut_y1 in rows:
            shapes.append(("Cont.drawing", contact_x0, cut_y0, contact_x0 + CONTACT, cut_y1, net))
        pad_y1 = rows[-1][1] + METAL_ENDCAP
        pad_y0 = min(rows[0][0] - METAL_ENDCAP, pad_y1 - METAL_AREA_HEIGHT)
        pad = (contact_x0, pad_y0, contact_x0 + CONTACT, pad_y1)
        shapes.append(("Metal1.drawing", *pad, net))
        pads.append(pad)

    return shapes, block_length(l_nm), tuple(pads)
