"""rppd resistor drawing tests"""

import pytest

from fabcml import rppd

X0 = 1000
CENTRE = 970


def by_layer(shapes, layer):
    return [shape for shape in shapes if shape[0] == layer]


def draw(w_nm, l_nm, x0=X0, y_centre=CENTRE):
    shapes, length, pads = rppd.rppd_shapes(x0, y_centre, w_nm, l_nm, "PLUS", "MINUS")
    print(f"  w {w_nm} l {l_nm}: {len(shapes)} shapes, block {length} nm, pads {pads}")
    return shapes, length, pads


@pytest.mark.parametrize("l_nm", [500, 22700])
def test_block_length(l_nm):
    print(f"rppd block of body length {l_nm}")
    _, length, _ = draw(500, l_nm)
    assert length == rppd.block_length(l_nm) == l_nm + 1220
    assert rppd.block_height(500) == 900


def test_layers_of_least_body():
    print("rppd body, blocks and heads at the 500 nm minimum")
    shapes, length, _ = draw(500, 500)
    assert by_layer(shapes, "PolyRes.drawing") == [("PolyRes.drawing", X0 + 610, 720, X0 + 1110, 1220, None)]
    assert by_layer(shapes, "SalBlock.drawing") == [("SalBlock.drawing", X0 + 610, 520, X0 + 1110, 1420, None)]

    # check pSD and EXTBlock
    block = (X0, 520, X0 + length, 1420, None)
    assert by_layer(shapes, "pSD.drawing") == [("pSD.drawing", *block)]
    assert by_layer(shapes, "EXTBlock.drawing") == [("EXTBlock.drawing", *block)]

    # check heads and their nets
    heads = by_layer(shapes, "GatPoly.drawing")
    assert heads == [("GatPoly.drawing", X0 + 180, 720, X0 + 610, 1220, "PLUS"),
                     ("GatPoly.drawing", X0 + 1110, 720, X0 + 1540, 1220, "MINUS")]


def test_head_contacts_and_pads():
    print("rppd head contacts sit 200 nm from the SalBlock, pads at the placer's inset")
    shapes, length, pads = draw(500, 500)
    salblock = by_layer(shapes, "SalBlock.drawing")[0]
    contacts = by_layer(shapes, "Cont.drawing")
    assert [shape[5] for shape in contacts] == ["PLUS", "MINUS"]
    left, right = contacts
    assert salblock[1] - left[3] == 200 and right[1] - salblock[3] == 200
    for contact in contacts:
        assert contact[3] - contact[1] == contact[4] - contact[2] == 160

    # check pad centres and area
    assert [(x0 + x1) // 2 - X0 for x0, _, x1, _ in pads] == [rppd.PAD_INSET, length - rppd.PAD_INSET]
    assert rppd.PAD_INSET == 330
    metal = by_layer(shapes, "Metal1.drawing")
    assert [shape[1:5] for shape in metal] == list(pads)
    for (x0, y0, x1, y1), contact in zip(pads, contacts):
        assert (x1 - x0) * (y1 - y0) >= 90000
        assert x0 <= contact[1] and contact[3] <= x1 and y0 <= contact[2] - 50 and contact[4] + 50 <= y1


@pytest.mark.parametrize("w_nm, count", [(500, 1), (630, 1), (640, 2), (1000, 3)])
def test_contacts_per_head(w_nm, count):
    print(f"rppd head of width {w_nm}")
    shapes, _, _ = draw(w_nm, 500)
    heads = by_layer(shapes, "GatPoly.drawing")
    contacts = by_layer(shapes, "Cont.drawing")
    assert len(contacts) == 2 * count
    for contact in contacts:
        head = next(head for head in heads if head[5] == contact[5])
        assert contact[2] - head[2] >= 70 and head[4] - contact[4] >= 70, (contact, head)
    ys = sorted({contact[2] for contact in contacts})
    assert all(b - a == 340 for a, b in zip(ys, ys[1:]))


def test_shapes_on_grid():
    print("every rppd edge on the 5 nm grid")
    for w_nm, l_nm in ((500, 500), (510, 505), (1000, 2345)):
        shapes, _, _ = draw(w_nm, l_nm, x0=2205, y_centre=2940)
        for shape in shapes:
            assert all(value % 5 == 0 for value in shape[1:5]), shape


@pytest.mark.parametrize("w_nm, l_nm, x0, y_centre, words", [
    (495, 500, X0, CENTRE, "minimum"),
    (500, 495, X0, CENTRE, "minimum"),
    (505, 500, X0, CENTRE, "grid"),
    (500, 502, X0, CENTRE, "grid"),
    (500, 500, X0 + 3, CENTRE, "grid"),
    (500, 500, X0, CENTRE + 2, "grid"),
])
def test_bad_size_fails(w_nm, l_nm, x0, y_centre, words):
    print(f"rppd of w {w_nm} l {l_nm} at ({x0}, {y_centre})")
    with pytest.raises(rppd.RppdError, match=words) as caught:
        rppd.rppd_shapes(x0, y_centre, w_nm, l_nm, "PLUS", "MINUS")
    print(f"  raised: {caught.value}")
