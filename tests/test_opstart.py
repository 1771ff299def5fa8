import pytest

from kinetic_lead import opstart

RAW = """Title: held channel
Date: test
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(outp)	voltage
	2	xch.xservo.sump	voltage
	3	hold	voltage
	4	i(vsupply)	current
Values:
 0	0.000000000000000e+00
	1.600000000000000e+00
	1.600000000000000e+00
	1.000000000000000e+00
	-6.000000000000000e-05
 1	1.000000000000000e-03
	1.644470000000000e+00
	1.640000000000000e+00
	0.000000000000000e+00
	-6.100000000000000e-05
"""


def with_trim_nodes(names, values):
    """The held transient's names and values with the trim dac's nodes at code 0."""
    extra = {"xch.xtrim.vbu": 2.6}
    for bit in range(5):
        extra[f"v(t{bit})"] = 0.0
        extra[f"xch.xtrim.t{bit}b"] = 3.3
    for bit in range(4):
        extra[f"xch.xtrim.g{bit}"] = 3.3
    return names + list(extra), values + list(extra.values())


def test_last_point_and_nodesets(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    names, values = opstart.last_point(str(path))
    assert names == ["time", "v(outp)", "xch.xservo.sump", "hold", "i(vsupply)"]
    assert values[1] == pytest.approx(1.64447)
    lines, lone = opstart.nodesets(*with_trim_nodes(names, values))
    assert ".nodeset v(outp)=1.64447" in lines
    assert ".nodeset v(xch.xservo.sump)=1.64" in lines
    # a supply current is not a node
    assert not any("vsupply" in line for line in lines)
    # the lone servo of the noise bench starts where the channel's servo stands
    assert ".nodeset v(xlone.sump)=1.64" in lone
    assert not any("xlone" in line for line in lines)


def test_trim_nodes_follow_the_run_code(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    lines, _ = opstart.nodesets(*with_trim_nodes(*opstart.last_point(str(path))))
    # held at code 0, but written for any code: a group gate on the reference
    # when its bit is set, a complement low
    assert ".nodeset v(xch.xtrim.g3)={trimbit3*2.6+(1-trimbit3)*vdd}" in lines
    assert ".nodeset v(xch.xtrim.t4b)={vdd*(1-trimbit4)}" in lines
    # the code pins are driven by sources
    assert not any(line.startswith(".nodeset v(t0)") for line in lines)
    assert not any(line.startswith(".nodeset v(xch.xtrim.g0)=3.3") for line in lines)


def test_held_transient_without_trim_nodes_is_refused(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    with pytest.raises(opstart.OpstartError, match="xch.xtrim.vbu"):
        opstart.nodesets(*opstart.last_point(str(path)))


def test_truncated_raw_is_refused(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(opstart.OpstartError, match="do not fill"):
        opstart.last_point(str(path))


def test_raw_without_values_is_refused(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(opstart.OpstartError, match="no Values"):
        opstart.last_point(str(path))


def test_process_without_a_diode_section_is_refused(monkeypatch):
    monkeypatch.setattr(opstart.spice, "kit_models", lambda: "/kit")
    corner = {"name": "skew", "process": "sf", "vdd": 3.3, "temp": 27}
    with pytest.raises(opstart.OpstartError, match="no diode section"):
        opstart.header(corner, "")


def test_header_loads_the_corner_sections(monkeypatch):
    monkeypatch.setattr(opstart.spice, "kit_models", lambda: "/kit")
    corner = {"name": "slow", "process": "ss", "vdd": 3.0, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    text = opstart.header(corner, "reltol=1e-4")
    assert ".lib /kit/models/cornerMOShv.lib mos_ss" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs" in text
    assert ".temp 0" in text and ".param vdd=3.0" in text


def test_selector_names_every_corner_and_offset():
    import os
    found, _, _ = opstart.corners(os.path.join(opstart.ROOT, "signoff", "channel.toml"))
    with open(os.path.join(opstart.ROOT, "benches", "opstart.inc")) as handle:
        text = handle.read()
    with open(os.path.join(opstart.ROOT, "benches", "opstart_lone.inc")) as handle:
        lone = handle.read()
    for corner in found:
        assert f"abs(vdd - {corner['vdd']})" in text and f"abs(vdd - {corner['vdd']})" in lone
        for offset_mv in opstart.OFFSETS_MV:
            name = f"{corner['name']}_{offset_mv}mv"
            assert f".include benches/opstart/{name}.inc" in text
            assert f".include benches/opstart/{name}_lone.inc" in text
            assert f".include benches/opstart/{name}_lone.inc" in lone
            assert f"{name}.inc" not in lone
            for suffix in ("", "_lone"):
                assert os.path.exists(os.path.join(opstart.ROOT, "benches", "opstart",
                                                   name + suffix + ".inc"))


def test_lone_servo_names_are_those_of_the_noise_bench():
    import os
    with open(os.path.join(opstart.ROOT, "benches", "noise.sp")) as handle:
        bench = handle.read()
    for alias in list(opstart.LONE_NODES.values()) + [p.rstrip(".") for p in opstart.LONE_PREFIXES.values()]:
        assert alias in bench
