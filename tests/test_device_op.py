import pytest

from mirscap.model import corners, ota, tables

TOLERANCE = 0.05
GATE_STEP = 1e-3       # V, of the gate sweep that finds the bias


def ngspice_op(folder, corner_name, device, width, length, current, vds, vsb, noise=False):
    """|Vgs|, gm and gds of width x length um drawn as 5 um fingers, from ngspice at the gate that carries current,
    and with noise the thermal and flicker densities of the drain current at 1 kHz."""
    fingers = round(width / tables.UNIT_WIDTH)
    assert fingers * tables.UNIT_WIDTH == pytest.approx(width), "width is not a whole number of fingers"

    # DECK
    sign = 1 if device == "nfet" else -1
    model = tables.DEVICES[device]
    instance = f"m.xm1.m{model}"
    label = f"{device} {width:g}/{length:g} um at {current * 1e6:g} uA, {corner_name}"
    # The drain current through VD drives n, so the noise at n is the drain's, in A per root Hz.
    sense = ["HN n 0 VD 1"] if noise else []
    analysis = [
        "noise v(n) VG lin 2 1k 100k 1",
        "setplot previous",
        *(f'let th{index} = "onoise.m.xm{index}.m{model}.id"[0]' for index in range(1, fingers + 1)),
        *(f'let fl{index} = "onoise.m.xm{index}.m{model}.1overf"[0]' for index in range(1, fingers + 1)),
        *(f"echo noise {index} $&th{index} $&fl{index}" for index in range(1, fingers + 1)),
    ] if noise else []
    lines = [
        f"* {label}",
        corners.header(corners.corner(corner_name)).rstrip(),
        f"VD d 0 {sign * vds:g}",
        f"VB b 0 {-sign * vsb:g}",
        "VG g 0 dc 0 ac 1",
        *sense,
        *tables.fingers("M", fingers, "d", "g", "0", "b", device, length),
        ".control",
        "set num_threads=1",
        f"dc VG 0 {sign * 1.8:g} {sign * GATE_STEP:g}",
        "let id = abs(i(VD))",
        f"meas dc gate find v(g) when id={current:g}",
        "set gate = $&gate",
        "alter VG dc = $gate",
        "op",
        "let id = abs(i(VD))",
        f"let gm = abs(@{instance}[gm])",
        f"let gds = abs(@{instance}[gds])",
        "echo result $gate $&id $&gm $&gds",
        *analysis,
        "quit",
        ".endc",
        ".end",
    ]

    # RUN
    output = tables.run("\n".join(lines) + "\n", folder, "op", timeout=120)
    # ngspice exits 0 after a failed meas, so the log is searched for it.
    failed = [line.strip() for line in output.splitlines() if line.lstrip().startswith("meas") and "failed" in line]
    if failed:
        pytest.fail(f"{label}: {failed[0]}")
    results = [line.split() for line in output.splitlines() if line.startswith("result ")]
    if len(results) != 1 or len(results[0]) != 5:
        pytest.fail(f"{label}: no result line from ngspice\n{output[-2000:]}")
    gate, drain_current, gm, gds = (float(word) for word in results[0][1:])
    assert drain_current == pytest.approx(current, rel=1e-3), f"{label}: op current {drain_current:.4g} A"
    figures = {"vgs": abs(gate), "gm": fingers * gm, "gds": fingers * gds}
    if noise:
        densities = [line.split() for line in output.splitlines() if line.startswith("noise ")]
        if len(densities) != fingers or any(len(words) != 4 for words in densities):
            pytest.fail(f"{label}: {len(densities)} noise lines from ngspice, {fingers} expected\n{output[-2000:]}")
        figures["sth_1k"] = sum(float(words[2]) ** 2 for words in densities)
        figures["sfl_1k"] = sum(float(words[3]) ** 2 for words in densities)
    return figures


# DEVICES OF THE OTA

DEVICES = {
    "input_pfet": ("pfet", 100, 0.5, 19e-6, 1.0, 0.0),
    "sink_nfet": ("nfet", 20, 2, 40e-6, 0.3, 0.0),
    "cascode_nfet": ("nfet", 20, 0.5, 20e-6, 0.55, 0.45),
    "cascode_pfet": ("pfet", 20, 0.5, 20e-6, 0.6, 0.45),
}


@pytest.mark.parametrize("corner", ["tt", "sf_cold"])
@pytest.mark.parametrize("name", DEVICES)
def test_table_against_ngspice_op(tmp_path, name, corner):
    device, width, length, current, vds, vsb = DEVICES[name]
    reference = ngspice_op(tmp_path, corner, device, width, length, current, vds, vsb)
    point = tables.load(corner).point(device, width, length, current, vds, vsb)
    model = {"vgs": point.vgs, "gm": point.gm, "gds": point.gds}
    errors = {quantity: model[quantity] / reference[quantity] - 1 for quantity in model}
    print(f"{name} at {corner}: " + ", ".join(f"{quantity} {error:+.2%}" for quantity, error in errors.items()))
    assert all(abs(error) < TOLERANCE for error in errors.values()), \
        ", ".join(f"{quantity} {model[quantity]:.4g} against {reference[quantity]:.4g} ({error:+.2%})"
                  for quantity, error in errors.items())


# LONG DEVICES

# The long lengths have a coarser grid than the short ones, in Vgs and in Vds.
LONG_DEVICES = {
    "long_sink_nfet": ("nfet", 40, 8, 20e-6, 0.4, 0.0),
    "long_source_pfet": ("pfet", 80, 8, 15e-6, 0.3, 0.0),
}


@pytest.mark.parametrize("corner", ["tt", "sf_cold"])
@pytest.mark.parametrize("name", LONG_DEVICES)
def test_long_device_against_ngspice_op_and_noise(tmp_path, name, corner):
    device, width, length, current, vds, vsb = LONG_DEVICES[name]
    reference = ngspice_op(tmp_path, corner, device, width, length, current, vds, vsb, noise=True)
    point = tables.load(corner).point(device, width, length, current, vds, vsb)
    model = {quantity: getattr(point, quantity) for quantity in reference}
    errors = {quantity: model[quantity] / reference[quantity] - 1 for quantity in model}
    print(f"{name} at {corner}: " + ", ".join(f"{quantity} {error:+.2%}" for quantity, error in errors.items()))
    assert all(abs(error) < TOLERANCE for error in errors.values()), \
        ", ".join(f"{quantity} {model[quantity]:.4g} against {reference[quantity]:.4g} ({error:+.2%})"
                  for quantity, error in errors.items())


# INTERPOLATION ALONG VDS

def test_pchip_carries_gds_where_a_straight_line_does_not(tmp_path):
    # The sink sits halfway between the 0.25 V and 0.35 V rows, where gds/Id falls by about half.
    # A straight line between the rows, as a linear grid lookup takes it, reads gds far too high.
    device, width, length, current, vds, vsb = DEVICES["sink_nfet"]
    reference = ngspice_op(tmp_path, "tt", device, width, length, current, vds, vsb)
    table = tables.load("tt")
    point = table.point(device, width, length, current, vds, vsb)
    below, above = (table.at_vgs(device, length, row, vsb, point.vgs)["gds_id"] for row in (0.25, 0.35))
    straight = current * (below + above) / 2
    curved_error = point.gds / reference["gds"] - 1
    straight_error = straight / reference["gds"] - 1
    print(f"sink gds at tt: ngspice {1e6 * reference['gds']:.3f} uS, pchip {curved_error:+.1%}, "
          f"straight line {straight_error:+.1%}")
    assert abs(curved_error) < TOLERANCE
    assert straight_error > 3 * TOLERANCE


# A DEVICE OF THE CHOSEN OTA

@pytest.mark.parametrize("corner", ["tt", "sf_cold"])
@pytest.mark.parametrize("name", ["ncascode", "pair"])
def test_chosen_device_against_ngspice_op(tmp_path, name, corner):
    sizes = ota.read_sizes()
    points, _ = ota.operating_point(sizes, tables.load(corner))
    point, device = points[name], getattr(sizes, name)
    reference = ngspice_op(tmp_path, corner, device.kind, device.width, device.length, point.current, point.vds,
                           point.vsb)
    model = {"vgs": point.vgs, "gm": point.gm, "gds": point.gds}
    errors = {quantity: model[quantity] / reference[quantity] - 1 for quantity in model}
    print(f"{name} at {corner}: " + ", ".join(f"{quantity} {error:+.2%}" for quantity, error in errors.items()))
    assert all(abs(error) < TOLERANCE for error in errors.values()), errors
