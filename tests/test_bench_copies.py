"""The bench copies of the channel and the servo must stay equal to the product
netlists apart from their loop-gain and common-mode reference probes and the servo's dc fixture."""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def devices(path, skip=()):
    """Device and .subckt lines without comments, blank lines and skipped names."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            text = line.split(";")[0].strip()
            if not text or text.startswith("*") or text.startswith(".param"):
                continue
            if text.split()[0].lower() in skip:
                continue
            lines.append(" ".join(text.split()).lower())
    return lines


def test_channel_probe_copy_differs_only_by_probes():
    product = devices("spice/channel.spice")
    probes = ("vprobep", "vproben", "iprobep", "iproben", "vprobecm")
    copy = devices("benches/channel_probe.inc", probes)
    # the probe copy renames the ota outputs drvp and drvn and rejoins them through the probes
    copy = [line.replace(" drvp drvn ", " outp outn ").replace(" vref ", " vcm ") for line in copy]
    assert copy == product


def test_servo_fixture_copy_differs_only_by_probes_and_fixture():
    product = devices("spice/servo.spice")
    extra = ("vprobep", "vproben", "iprobep", "iproben", "vprobecm",
             "lfixp", "rfixp", "vfixp", "rfixr", "lfixn", "rfixn", "vfixn", "rfixs")
    copy = devices("benches/servo_dc.inc", extra)
    copy = [line.replace(" drvn drvp ", " outn outp ").replace(" vref ", " vcm ") for line in copy]
    assert copy == product


def sizes(path, name):
    """w= of an instance, by name, in a netlist."""
    for line in devices(path):
        fields = line.split()
        if fields[0] == name:
            return next(field for field in fields if field.startswith("w="))
    raise AssertionError(f"{path} has no {name}")


def test_lone_capacitors_of_the_benches_match_the_netlists():
    cint = sizes("spice/servo.spice", "xcip")
    assert sizes("benches/pres.sp", "xcint") == cint
    assert sizes("benches/blocks/ota_servo_ac.sp", "xcip") == cint
    assert sizes("benches/blocks/ota_servo_ac.sp", "xcres") == sizes("spice/servo.spice", "xcres")
    assert sizes("benches/pres.sp", "xcdsl") == sizes("spice/channel.spice", "xcdslp")
    assert sizes("benches/pres.sp", "xcfb") == sizes("spice/channel.spice", "xcfbp")
    assert sizes("benches/pres.sp", "xcin") == sizes("spice/channel.spice", "xcinp")


def test_lone_rint_chain_has_the_servo_chain_length():
    servo = [line for line in devices("spice/servo.spice") if line.startswith("xrp")]
    lone = [line for line in devices("benches/pres.sp") if line.startswith("xri")]
    assert len(lone) == len(servo)


def test_preset_capacitor_sides_match_the_netlist():
    params = {}
    with open(os.path.join(ROOT, "benches", "preset.inc")) as handle:
        for line in handle:
            if line.startswith(".param"):
                for field in line.split()[1:]:
                    name, _, value = field.partition("=")
                    params[name] = value
    assert sizes("spice/channel.spice", "xcinp") == f"w={params['cinside']}u"
    assert sizes("spice/channel.spice", "xcinn") == f"w={params['cinside']}u"
    assert sizes("spice/channel.spice", "xcdslp") == f"w={params['cdslside']}u"
    assert sizes("spice/channel.spice", "xcdsln") == f"w={params['cdslside']}u"


def first_param_line(path):
    with open(os.path.join(ROOT, path)) as handle:
        return next(line for line in handle if line.startswith(".param"))


def test_python_tone_and_clock_match_the_decks():
    from kinetic_lead import fit, model
    params = dict(field.split("=") for field in first_param_line("benches/gain.sp").split()[1:])
    assert params["amp"] == "1m" and fit.TONE_AMPLITUDE == 1e-3
    assert float(params["ftone"]) == fit.TONE_FREQ
    assert params["dvservo"] == "0"
    with open(os.path.join(ROOT, "benches", "preset.inc")) as handle:
        text = handle.read()
    assert ".param fch=4k relec=51k celec=47n\n" in text and fit.FCH == 4000.0
    electrodes = [line for line in devices("benches/channel.inc") if line[:3] in ("rep", "cep")]
    assert electrodes == ["rep ep inp 51k", "cep ep inp 47n"]
    assert (model.R_ELECTRODE, model.C_ELECTRODE) == (51e3, 47e-9)
