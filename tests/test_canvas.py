"""The drawing core (ugdc.canvas): one strip for every cell, with its width steps;
drawing functions that reject what they cannot draw (a gate size that is no number, a
layer the technology does not have); no shape outside the boundary."""
import pytest

from ugdc import damage, tech, template
from ugdc.canvas import Canvas
from ugdc.cellkit import clk, iso, shifter
from ugdc.errors import UgdcError

T = template.load()
N, P = "nfet_01v8", "pfet_01v8"


@pytest.fixture
def cv():
    return Canvas("isoand_2", 8)


def _pieces(st):
    return [(round(a, 3), round(b, 3), tuple(round(v, 3) for v in y)) for a, b, y in st.regions]


def test_uniform_strip_is_one_piece_with_centred_contacts(cv):
    st = cv.strip(N, 0.2, ["X", ("A", 0.15), "VGND"], y0=T.nfet_bottom, w=1.00)
    assert _pieces(st) == [(0.2, 0.88, (0.25, 1.25))]
    assert st.gx == [0.54] and st.cx == [0.325, 0.755]
    # licon_diff_enc (0.12) at either end, the stack centred: two licons and their li
    assert st.li == [(0.415, 1.085), (0.415, 1.085)]
    assert cv.devices == [(N, 1.0, 0.15, "A")]


def test_width_step_sd_w_from_the_wider_gate(cv):
    # wider gate on the right, contact on the left: the step poly.7's 0.25 from the
    # wider gate, the contact sized for the narrower side
    seq = ["S", ("A", 0.15, 0.42), ("M", 0.60, "left"), ("B", 0.15, 1.00), "D"]
    st = cv.plan(N, 0.0, seq, y0=T.nfet_bottom)
    g_a, g_b = st.gx
    assert round(g_b - g_a, 3) == 0.75
    assert _pieces(st)[0][1] == round(g_b - 0.075 - 0.25, 3)
    assert st.cy[1] == (0.25, 0.67)


def test_width_step_beside_the_contact(cv):
    # step "contact": the step just clear of the contact, the contact wholly in its
    # own (wider) gate's width; nfets hang from nfet_top
    seq = ["S", ("A", 0.15, 0.42), ("M", 0.60, "right"), ("B", 0.15, 1.00), "D"]
    st = cv.plan(N, 0.0, seq, top=T.nfet_top, contacts="band", step="contact")
    cx = st.cx[1]
    assert _pieces(st)[0][1] == round(cx - 0.04 - 0.085, 3)
    assert st.cy[1] == (round(T.nfet_top - 1.00, 3), T.nfet_top)


def test_strip_rejects_what_it_cannot_draw(cv):
    with pytest.raises(UgdcError, match="width step .* needs 0.325"):
        cv.plan(N, 0, ["S", ("A", 0.15, 0.42), "M", ("B", 0.15, 1.00), "D"], y0=0.25)
    with pytest.raises(UgdcError, match="end terminals need contacts"):
        cv.plan(N, 0, ["S", ("A", 0.15), None], y0=0.25, w=0.5)
    with pytest.raises(UgdcError, match="under the minimum"):
        cv.plan(N, 0, ["S", ("A", 0.15), "D"], y0=0.25, w=0.30)
    with pytest.raises(UgdcError, match="stands on y0 or hangs from top"):
        cv.plan(N, 0, ["S", ("A", 0.15), "D"], w=0.5)


def test_gate_size_limits_one_grid_step_either_side(cv):
    """The minimum W and L of a gate (PDKMaster's, ugdc.tech.rules()): exactly at them the
    strip is drawn; one grid step under either is rejected."""
    r = tech.rules()
    cv.plan(N, 0, ["S", ("A", r.poly_w), "D"], y0=T.nfet_bottom, w=r.min_w)
    for l, w in ((r.poly_w - r.grid, r.min_w), (r.poly_w, r.min_w - r.grid)):
        with pytest.raises(UgdcError, match="under the minimum"):
            cv.plan(N, 0, ["S", ("A", round(l, 4)), "D"], y0=T.nfet_bottom, w=round(w, 4))


SIZES = r"want \(net, l\[, w\]\[, kind\]\), l and w numbers"


@pytest.mark.parametrize("kind, gate, match", [
    (N, ("A", "0.15"), SIZES), (N, ("A", None), SIZES), (N, ("A", 0.15, None), SIZES),
    (N, ("A", True), SIZES), (N, ("A",), SIZES), (N, ("A", 0.15, 0.5, 0.42), SIZES),
    (N, ("A", 0.15, "0.42"), "kind '0.42' is not drawn in a nfet_01v8 strip"),
    (N, ("A", 0.15, "pfet_01v8_hvt"), "kind 'pfet_01v8_hvt' is not drawn in a nfet_01v8"),
    ("nfet_01v8_lvt", ("A", 0.15), "strip: kind 'nfet_01v8_lvt' unknown")])
def test_a_gate_size_that_is_no_number_is_rejected(cv, kind, gate, match):
    """A gate length or width that is missing or no number, a gate or strip kind the
    canvas does not draw: rejected in one line, never compared or drawn."""
    with pytest.raises(UgdcError, match=match):
        cv.plan(kind, 0, ["S", gate, "D"], y0=T.nfet_bottom, w=0.5)


def test_an_unknown_layer_is_rejected(cv):
    """A shape or label on a layer the technology does not have: rejected naming it."""
    with pytest.raises(UgdcError, match="no layer 'met9' in the technology"):
        cv.rect("met9", 0, 0, 1, 1)
    with pytest.raises(UgdcError, match="no layer 'met9.label' in the technology"):
        cv.label("met9", "A", 0.5, 0.5)
    assert cv.drawn == []


W_AND = {"nn": 0.48, "pn": 0.64, "no": 0.74, "po": 1.12}
EN = {"w_n": 1.0, "w_p": 0.42, "w_in": 0.64, "w_ip": 0.64}


@pytest.mark.parametrize("draw,match", [
    (lambda c: iso.and_b_type(c, W_AND, fingers=3, x0=0.36), "fingers=3"),
    (lambda c: iso.or_type(c, W_AND, fingers=5), "fingers=5"),
    (lambda c: iso.or_type(c, dict(W_AND, na=0.42)), "na 0.42 under nn"),
    (lambda c: iso.and_type(c, "CLK", dict(W_AND, ns=0.42, ps=0.64), fingers=0), "fingers=0"),
    (lambda c: iso.and_b_type(c, {"nn": 0.48}), "missing"),
    (lambda c: iso.and_b_type(c, dict(W_AND, nn=0.74), x0=0.36), "nfet too wide"),
    (lambda c: iso.and_b_type(c, dict(W_AND, nn=1.20), contacts="band"), "reaches under nfet_bottom"),
    (lambda c: iso.and_b_type(c, W_AND, contacts="band", gap=0.465), "gap 0.465 under 0.6"),
    (lambda c: iso.and_type(c, "A", dict(W_AND, ns=0.64, ps=0.64), contacts="band"), "nn 0.48 under ns 0.64"),
    (lambda c: iso.and_type(c, "A", dict(W_AND, ns=0.48, ps=0.64), contacts="side"), "contacts .side. unknown"),
    (lambda c: iso.or_b_type(c, dict(W_AND, ns=0.48, ps=0.64, nn=1.20), contacts="band"), "reaches under nfet_bottom"),
    (lambda c: shifter.draw(c, out_fingers=0, w_out_n=0.5, w_out_p=1, latch_fingers=1,
                            w_n1=1, w_p2=0.42), "out_fingers"),
    (lambda c: shifter.draw(c, out_fingers=1, w_out_n=1.2, w_out_p=1, latch_fingers=1,
                            w_n1=1, w_p2=0.42), "reach the middle band"),
    (lambda c: shifter.draw(c, out_fingers=1, w_out_n=0.5, w_out_p=1, latch_fingers=1,
                            w_n1=1, w_p2=0.42, enable={"w_n": 1}), "enable keys"),
    (lambda c: shifter.draw(c, out_fingers=1, w_out_n=0.5, w_out_p=1, latch_fingers=1,
                            w_n1=1, w_p2=0.42, retention={"w_k": 0.42, "w_kp": 0.42}),
     "retention keys"),
    (lambda c: shifter.draw(c, out_fingers=1, w_out_n=0.5, w_out_p=1, latch_fingers=1,
                            w_n1=1, w_p2=0.42, enable=EN,
                            retention={"w_k": 0.42, "w_kp": 0.64}), "w_kp 0.64"),
    (lambda c: clk.draw_hl(c, 0.2, 3, 2, 0.64, 1, 0.64, 0.64), "nf 3"),
    (lambda c: clk.draw_lsclk(c, dict(w_mn1=0.64, w_mn2=0.5, w_nb1=0.64, w_nb2=0.42,
                                      l_nb2=0.3, w_pb2=1, w_nb3=1, w_pb3=0.64, nf3=3)), "nf3 3"),
])
def test_cellkit_rejects_parameters_it_cannot_draw(cv, draw, match):
    with pytest.raises(UgdcError, match=match):
        draw(cv)


def test_shape_outside_the_boundary_is_rejected_before_writing(tmp_path):
    """The issue's case: an isoand_1 whose output pfet runs past the cell's top builds
    nothing (its GDS, hence its LEF, is never written) and names the line."""
    with pytest.raises(UgdcError, match=r"damaged_isoand_1.py:\d+: .*outside the cell boundary"):
        damage.from_source("isoand_1", [('"po": 1.12', '"po": 1.80')], tmp_path)
    assert not list(tmp_path.glob("*.gds*"))
    # negative control: the same copy undamaged builds
    assert damage.from_source("isoand_1", [('"po": 1.12', '"po": 1.12')], tmp_path).is_file()


def test_boundary_check_allows_only_the_rails(cv):
    cv.li_vline(1.0, 0, 1.0)                  # a column into the VGND li rail
    cv.m1(1.0, -0.2, 1.2, 0.3)                # met1 on the VGND met1 rail
    assert cv.outside() == []
    cv.m1(1.0, -0.3, 1.2, 0.3)                # past the met1 rail
    cv.label("li", "Q", -0.01, 1.0)           # a label left of the cell
    assert [b[0] for b in cv.outside()] == ["m1", "li.label Q"]
