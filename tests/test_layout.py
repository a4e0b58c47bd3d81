import shutil
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import cdac_array  # noqa: E402
from gen_cdac_array import FIX_UNITS  # noqa: E402

MIM = (36, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PORTS = {"top": (126, 25), **{net: (50, 25) for net in cdac_array.NETS}}


class Layout:
    def __init__(self, path):
        library = gdstk.read_gds(str(path))
        top = next(cell for cell in library.top_level() if cell.name == "cdac_array")
        flat = top.copy("flat").flatten()
        self.shapes = defaultdict(list)
        for polygon in flat.polygons:
            self.shapes[(polygon.layer, polygon.datatype)].append(polygon)
        self.labels = {label.text: (tuple(label.origin), (label.layer, label.texttype)) for label in flat.labels}

    def boxes(self, layer):
        return np.array([np.ravel(polygon.bounding_box()) for polygon in self.shapes[layer]])

    def centres(self, layer):
        boxes = self.boxes(layer)
        return (boxes[:, :2] + boxes[:, 2:]) / 2

    def holding(self, layer, point):
        return [polygon for polygon in self.shapes[layer] if polygon.contain(point)]


def top_sheet(layout):
    return max(layout.holding(TOPMETAL1, layout.labels["top"][0]), key=lambda polygon: polygon.area())


def inside(boxes, x, y):
    return (boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3])


def unit_vias(via4, via3, x, y):
    """A unit's Via4s split into the one down its stack (a Via3 below it) and the others."""
    reach = cdac_array.UNIT_SIDE_UM / 2 + cdac_array.PLATE_MARGIN
    under = via4[(abs(via4[:, 0] - x) < reach) & (abs(via4[:, 1] - y) < reach)]
    stacked = [point for point in under if any(np.hypot(*(via3 - point).T) < 1e-3)]
    others = [point for point in under if not any(np.hypot(*(via3 - point).T) < 1e-3)]
    return stacked, others


def trace(layout):
    """Net of every unit under the top-plate sheet, followed down to the labelled bus."""
    sheet = top_sheet(layout)
    units = [tuple(point) for point in layout.centres(MIM) if sheet.contain(point)]
    via4 = layout.centres(VIA4)
    via3 = layout.centres(VIA3)
    tracks = layout.boxes(METAL3)
    buses = {name: origin for name, (origin, layer) in layout.labels.items() if layer == (50, 25)}

    nets = {}
    for x, y in units:
        # one Via4 goes down the unit's stack onto its track, the other ties its skirt
        stacked, others = unit_vias(via4, via3, x, y)
        assert len(stacked) == 1 and len(others) == 1, f"unit at {x}, {y} has {len(stacked) + len(others)} Via4"
        track = tracks[inside(tracks, *stacked[0])]
        assert len(track) == 1
        on_track = via3[inside(track[:1].repeat(len(via3), axis=0), via3[:, 0], via3[:, 1])]
        landing = on_track[np.argmin(on_track[:, 1])]
        bus = layout.holding(METAL4, landing)
        names = [name for name, origin in buses.items() if any(polygon.contain(origin) for polygon in bus)]
        assert len(names) == 1
        nets[(x, y)] = names[0]
    return nets


def draw(folder, fix_units=FIX_UNITS):
    path = folder / "cdac_array.gds"
    cdac_array.draw(fix_units).write_gds(str(path))
    return Layout(path)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "cdac_array.py"), "-o", str(folder / "cdac_array.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return Layout(folder / "cdac_array.gds")


def check_counts_and_centroids(layout, fix_units):
    nets = trace(layout)
    counts = Counter(nets.values())
    assert counts == {"vss": fix_units, **{f"b{bit}": 2 ** bit for bit in range(cdac_array.BITS)}}

    mims = layout.centres(MIM)
    middle = (mims.min(axis=0) + mims.max(axis=0)) / 2
    for net in counts:
        points = np.array([point for point, name in nets.items() if name == net])
        offset = np.hypot(*(points.mean(axis=0) - middle))
        assert offset < 0.1 * cdac_array.PITCH, f"{net} centroid {offset:.3f} um off centre"


def test_units_per_net_and_common_centroid(drawn):
    check_counts_and_centroids(drawn, FIX_UNITS)


@pytest.mark.parametrize("fix_units", [381, 450])
def test_other_cfix_counts_are_followed(tmp_path, fix_units):
    check_counts_and_centroids(draw(tmp_path, fix_units), fix_units)


def test_every_unit_is_surrounded_and_dummies_are_shorted(drawn):
    sheet = top_sheet(drawn)
    mims = drawn.centres(MIM)
    active = np.array([sheet.contain(point) for point in mims])
    assert active.sum() == 2 ** cdac_array.BITS - 1 + FIX_UNITS
    assert (~active).sum() > 0

    pitch = cdac_array.PITCH
    placed = {tuple(np.round(point / pitch).astype(int)) for point in mims}
    for point in mims[active]:
        column, row = np.round(point / pitch).astype(int)
        for dr in (-1, 0, 1):
            for dc in (-1, 0, 1):
                assert (column + dc, row + dr) in placed, f"no unit beside {point}"

    # every dummy's top plate is on a TopMetal1 piece that reaches its bottom plate through TopVia1
    topvias = drawn.centres(TOPVIA1)
    for point in mims[~active]:
        plates = [polygon for polygon in drawn.shapes[TOPMETAL1] if polygon.contain(point)]
        assert plates and not sheet.contain(point)
        assert any(plate.contain(via) for plate in plates for via in topvias)


def test_every_unit_has_its_skirt_under_the_gaps_above_and_right(drawn):
    sheet = top_sheet(drawn)
    via4 = drawn.centres(VIA4)
    via3 = drawn.centres(VIA3)
    pitch = cdac_array.PITCH
    skirts = 0
    for x, y in (tuple(point) for point in drawn.centres(MIM) if sheet.contain(point)):
        _, vias = unit_vias(via4, via3, x, y)
        assert len(vias) == 1, f"unit at {x}, {y} has {len(vias)} skirt vias"
        pieces = drawn.holding(METAL4, vias[0])
        assert len(pieces) >= 1
        covers = lambda point: any(piece.contain(point) for piece in pieces)
        # the skirt lies under the gap above the unit and the gap to its right, not under the others
        assert covers((x, y + pitch / 2)) and covers((x + pitch / 2, y))
        assert not covers((x, y - pitch / 2)) and not covers((x - pitch / 2, y))
        skirts += 1
    assert skirts == 2 ** cdac_array.BITS - 1 + FIX_UNITS


def test_ports_are_labelled_on_metal(drawn):
    assert set(drawn.labels) == set(PORTS)
    for name, (origin, layer) in drawn.labels.items():
        assert layer == PORTS[name]
        metal = TOPMETAL1 if name == "top" else METAL4
        assert drawn.holding(metal, origin), f"label {name} is not on its metal"


@pytest.mark.parametrize("garbled", ["'398'", "398.5", "-2", "None"])
def test_garbled_fix_units_fails(tmp_path, garbled):
    (tmp_path / "layout").mkdir()
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "layout" / "cdac_array.py", tmp_path / "layout")
    source = (ROOT / "scripts" / "gen_cdac_array.py").read_text()
    assert f"FIX_UNITS = {FIX_UNITS}\n" in source
    (tmp_path / "scripts" / "gen_cdac_array.py").write_text(source.replace(f"FIX_UNITS = {FIX_UNITS}\n", f"FIX_UNITS = {garbled}\n"))
    output = tmp_path / "cdac_array.gds"
    result = subprocess.run([sys.executable, str(tmp_path / "layout" / "cdac_array.py"), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FIX_UNITS" in result.stderr
    assert not output.exists()


def test_missing_output_folder_fails(tmp_path):
    output = tmp_path / "missing" / "cdac_array.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "cdac_array.py"), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.parent.exists()

