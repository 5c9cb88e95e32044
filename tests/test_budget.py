import pytest

from notaryfeed import budget

# the first circuit's budget, one instance of each class moved at tt
FIRST_CUT = [
    ("CE unit", 24, 0.052, 0.093),
    ("cascode unit", 24, 0.0005, 0.101),
    ("collector shunt rppd", 4, 0.015, 0.005),
    ("base termination rppd", 4, 0.012, 0.003),
]

CELLS = """.subckt top a b vss
x1 a vss buffer
x2 b vss buffer
.ends top
.subckt buffer out vss
XQamp_1 out in e vss npn13G2 Nx=1
XQamp_2 out in e vss npn13G2 Nx=1
XRload out vss vss rppd w=2e-6 l=1e-6 m=1 b=0
.ends buffer
"""
DECK = ["title", ".include cells.spice", "xdut a b 0 top", ".end"]
KIT = """* made-up library in the kit's form
.subckt npn13G2 c b e bn
.param Nx=1 mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Q1 c b e bn model area=qarea
.ends npn13G2
.subckt rppd 1 2 bn
.param w=1e-6 mm_ok=1
NR1 1 bn 2 model w=w
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; sigmas of rsh
.ends rppd
"""
CLASSES = [("amplifier", "buffer", "xqamp_*", "npn13g2 * * *"), ("load", "buffer", "xrload", "rppd * *")]


def circuit():
    cells, _ = budget.split_deck(budget.logical_lines(CELLS))
    return cells, budget.kit_devices(cells, DECK)


def test_prediction_of_the_first_cut():
    shares, db, deg = budget.predict(FIRST_CUT)
    assert db == pytest.approx(0.2576, abs=5e-4)
    assert deg == pytest.approx(0.6727, abs=5e-4)
    assert shares[0] == pytest.approx((0.978, 0.459), abs=1e-3)
    assert sum(share[0] for share in shares) == pytest.approx(1.0)
    assert sum(share[1] for share in shares) == pytest.approx(1.0)


def test_table_ends_with_the_prediction():
    last = budget.table(FIRST_CUT).splitlines()[-2]
    assert last.split()[-4:] == ["0.258", "(0.77)", "0.67", "(2.02)"]


def test_counts_come_from_the_netlist():
    members = budget.classify(circuit()[1], CLASSES)
    assert [len(paths) for paths in members.values()] == [4, 2]
    assert members["amplifier"][0] == [("xdut", "top"), ("x1", "buffer"), ("xqamp_1", "npn13g2")]


@pytest.mark.parametrize("classes", [CLASSES[:1], CLASSES + [("spare", "buffer", "xcspare", "cap_cmim * *")]])
def test_a_device_in_no_class_or_an_empty_class_fails(classes):
    with pytest.raises(budget.BudgetError):
        budget.classify(circuit()[1], classes)


def test_draws_become_parameters():
    npn, draws = budget.derived_device(KIT, "npn13g2")
    assert draws == ["qarea"]
    assert ".subckt npn13g2_moved c b e bn" in npn
    assert "qarea='1+0.1*draw_qarea'" in npn
    rppd, draws = budget.derived_device(KIT, "rppd")
    assert draws == ["nsmm_rsh"]
    assert "+nsmm_rsh='draw_nsmm_rsh' ; sigmas of rsh" in rppd


def test_only_the_first_copy_moves():
    cells, devices = circuit()
    path = budget.classify(devices, CLASSES)["amplifier"][0]
    deck, added = budget.moved_deck(DECK, cells, path, "qarea", -1)
    assert deck == ["title", ".include cells.spice", ".include moved.spice", "xdut a b 0 top_moved", ".end"]
    assert "x1 a vss buffer_moved" in added
    assert "x2 b vss buffer" in added
    assert "XQamp_1 out in e vss npn13g2_moved Nx=1 draw_qarea=-1" in added
    assert "XQamp_2 out in e vss npn13G2 Nx=1" in added


# an extracted core: one flat subcircuit with renamed devices and generated inner nets
FLAT = """.subckt core ib_p im_p ic_p itail qb_p qm_p qc_p qtail iref vcas vcc vss
X1 qm_p qb_p emitter_ vss npn13G2 nx=1
X2 im_p ib_p emitter vss npn13G2 nx=1
X3 im_p ib_p emitter__ vss npn13G2 nx=1
X4 emitter itail vss rppd l=1.58u w=1.5u
X5 vcc ic_p vss rppd l=1.81u w=6u
X6 qc_p vcc vss rppd l=1.81u w=6u
X7 vcas vss cap_cmim l=20u w=20u
X8 vcas vss cap_cmim l=36.5u w=36.5u
X9 iref iref vcas vss npn13G2 nx=10
C1 emitter vss 1.2e-15
.ends core
.subckt spare a vss
X1 a vss vss rppd l=1u w=1u
.ends spare
"""
FLAT_CLASSES = [row for row in budget.CLASSES
                if row[0] in ("CE unit", "emitter ballast rppd", "collector shunt rppd", "vcas decoupling cmim")]


def flat(extra=""):
    lines = budget.logical_lines(FLAT.replace(".ends core", extra + ".ends core"))
    return lines, budget.flat_devices(lines, "core")


def test_a_flat_core_is_classified_by_its_terminals():
    members = budget.by_terminals(flat()[1], FLAT_CLASSES)
    assert [len(found) for found in members.values()] == [3, 2, 1, 1]
    assert [device.name for device in members["CE unit"]] == ["x2", "x3", "x1"]
    assert members["emitter ballast rppd"][0].nets == ["ie_p", "itail", "vss"]
    assert members["vcas decoupling cmim"][0].name == "x7"


@pytest.mark.parametrize("extra", ["X10 ic_p vss vss rppd l=1u w=1u\n", "X10 vcas vss cap_cmim l=9u w=9u\n"])
def test_a_flat_device_in_no_class_fails(extra):
    with pytest.raises(budget.BudgetError, match="x10"):
        budget.by_terminals(flat(extra)[1], FLAT_CLASSES)


def test_an_empty_flat_class_fails():
    with pytest.raises(budget.BudgetError, match="isolation cmim"):
        budget.by_terminals(flat()[1], FLAT_CLASSES + [budget.CLASSES[-1]])


def test_only_the_line_of_the_flat_device_moves():
    lines, devices = flat()
    device = budget.by_terminals(devices, FLAT_CLASSES)["CE unit"][0]
    moved = budget.moved_cells(lines, device, "qarea", 1)
    assert [line for line in moved if line not in lines] == ["X2 im_p ib_p emitter vss npn13g2_moved nx=1 draw_qarea=1"]
    assert len(moved) == len(lines)


def test_the_page_names_its_netlists_and_corner():
    page = budget.document(FIRST_CUT, ["core"], ["inbuf", "wilk"], "tt, 1.8 V, 27 C")
    assert "from the extracted layout of core and the schematics of inbuf and wilk, at tt (1.8 V, 27 C)." in " ".join(page.split())
