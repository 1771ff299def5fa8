"""The main OTA's baseband noise split at its chopper, from the ota_noise_split bench.

The bench runs .noise from 0.5 to 100 Hz with the choppers held and writes
each noise generator's integrated input-referred share (V rms) to
noise_terms.txt. The input pair, the sinks at the folding nodes, the folding
chopper's switches and the tail sit before the demodulation: in the channel
the chopper moves their 1/f noise to 4 kHz. Everything else in the OTA
(cascodes, loads, class-AB control, output stages, CMFB, bias) comes after
it and stays at baseband. That part is referred to the channel's input by
the noise gain (Cin + Cfb + Cdsl) / Cin of the bench's input network, which
the bench writes to noise_gain.txt from its own capacitors:

    outside_chopper_uvrms = sqrt(sum of the outside devices' shares^2) * (Cin + Cfb + Cdsl) / Cin

Run as the bench's post script: reads $SIGNOFF_DIR/noise_terms.txt and
noise_gain.txt and prints figures.
"""

import math
import os
import re
import sys

OTA = "xo"
CHOPPED = ("xmi1", "xmi2", "xms1", "xms2", "xmk1", "xmk2", "xmsw1", "xmsw2", "xmsw3", "xmsw4",
           "xmt")
LINE = re.compile(r"^\s*inoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")


class SplitError(RuntimeError):
    pass


def device_shares(path):
    """{device path: rms share} and the total, from ngspice's integrated noise print."""
    entries, total = {}, None
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise SplitError(f"{path}: {error}")
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SplitError(f"{path}: unparsed value in {line.strip()!r}")
        if match.group(1) is None:
            total = value
        else:
            entries[match.group(1)] = value
    if total is None or not entries:
        raise SplitError(f"{path}: no inoise_total lines")
    # a device's own line is the one whose name prefixes its generators' names
    devices = {name: value for name, value in entries.items()
               if not any(other != name and name.startswith(other + "_") for other in entries)}
    return devices, total


def noise_gain(path):
    """The 'noise_gain = number' line that the bench wrote."""
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise SplitError(f"{path}: {error}")
    name, sep, value = text.partition(" = ")
    try:
        gain = float(value)
    except ValueError:
        gain = None
    if name != "noise_gain" or not sep or gain is None or not gain >= 1:
        raise SplitError(f"{path}: expected 'noise_gain = number' of at least 1, read {text!r}")
    return gain


def ota_device(name):
    """The OTA device a generator-free entry belongs to, or None outside the OTA."""
    parts = name.split(".")
    if parts[0] in ("m", "n", "r", "c", "d", "q") and len(parts) > 2:
        parts = parts[1:]
    if parts[0] != OTA or len(parts) < 2:
        return None
    return parts[1]


def split(devices):
    chopped = outside = 0.0
    seen = set()
    for name, value in devices.items():
        device = ota_device(name)
        if device is None:
            continue
        seen.add(device)
        if device in CHOPPED:
            chopped += value ** 2
        else:
            outside += value ** 2
    missing = [device for device in CHOPPED if device not in seen]
    if missing:
        raise SplitError(f"no noise entry for {', '.join(missing)}: device names are not the "
                         "schematic's (run with --schematic)")
    return math.sqrt(chopped), math.sqrt(outside)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_split: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        devices, total = device_shares(os.path.join(folder, "noise_terms.txt"))
        chopped, outside = split(devices)
        gain = noise_gain(os.path.join(folder, "noise_gain.txt"))
    except SplitError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    print(f"ota_baseband_uvrms = {total * 1e6:.4g}")
    print(f"ota_chopped_part_uvrms = {chopped * 1e6:.4g}")
    print(f"ota_outside_part_uvrms = {outside * 1e6:.4g}")
    print(f"outside_chopper_uvrms = {outside * gain * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
