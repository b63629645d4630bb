#!/usr/bin/env python3
"""Noise figure from ngspice .noise with the kit's on nfet_g5v0d10v5 channels counted as 4kT G.

The kit gives a fully-on nfet_g5v0d10v5 negative channel noise. Each such device keeps the
kit's series and body resistor noise, and its channel term is replaced by 4kT gds carried to the
output by an AC injection across its drain and source in the same ngspice run. The result is
therefore an estimate.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SWITCH_MODEL = "nfet_g5v0d10v5"

# fully on: gate well above threshold and no bias across the channel
ON_OVERDRIVE = 1.0
ON_VDS = 0.1

# ngspice makes a resistor given temp=T noisy at T plus the nominal 27 C, so hold the antenna with
# dtemp = 16.85 - corner temperature; its noise temperature is checked in every run
ANTENNA_TOLERANCE = 0.5

# an on device whose drain and source noise is below this share of the output noise cannot move the figure
NEGLIGIBLE_SHARE = 1e-6

COMPONENT_SUFFIXES = {
    "1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal",
}
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S*" + SWITCH_MODEL + r")\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class NoiseError(RuntimeError):
    pass


@dataclass
class Switch:
    name: str
    drain: str
    source: str
    vgs: float = math.nan
    vth: float = math.nan
    vds: float = math.nan
    gds: float = math.nan
    transfer: float = math.nan
    kit: float = math.nan
    corrected: float = math.nan
    conductance: float = math.nan
    unsplit: bool = False

    @property
    def on(self):
        return self.vgs - self.vth > ON_OVERDRIVE and abs(self.vds) < ON_VDS


@dataclass
class Result:
    total: float
    antenna: float
    kit_total: float
    contributions: dict
    switches: list = field(default_factory=list)

    @property
    def factor(self):
        return self.total / self.antenna

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)

    @property
    def kit_nf_db(self):
        ratio = self.kit_total / self.antenna
        return 10 * math.log10(ratio) if ratio > 0 else math.nan


STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def startup(folder):
    """signoff's ngspice start-up settings in a run folder, unless signoff already points ngspice at its own."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (Path(folder) / ".spiceinit").write_text(STARTUP)


def _ngspice(deck, folder, name, strict=True):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    startup(folder)
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    fatal = [line for line in output.splitlines() if re.search(r"\berror\b|fatal|singular|no convergence", line, re.I)]
    if strict and (completed.returncode != 0 or fatal):
        raise NoiseError(f"ngspice failed on {path}: {'; '.join(fatal[:3]) or completed.returncode}")
    return output


def resolve_includes(text, folder):
    """Relative .include and .lib paths made absolute from the deck's own folder, because the deck runs elsewhere."""
    def absolute(match):
        quote, path = match.group(2), match.group(3)
        if not Path(path).is_absolute():
            path = str((Path(folder) / path).resolve())
        return f"{match.group(1)}{quote}{path}{quote}"
    pattern = r"^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\s\"']+)\2"
    return re.sub(pattern, absolute, text, flags=re.IGNORECASE | re.MULTILINE)


def set_param(text, name, value):
    """The value of name set in the one .param line that defines it."""
    pattern = rf"^(\s*\.param\b[^\n]*?\s{re.escape(name)}\s*=(?!=)\s*)(\{{[^}}]*\}}|[^\s{{}}]+)"
    text, count = re.subn(pattern, lambda match: f"{match.group(1)}{value:.6g}", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise NoiseError(f"the deck defines .param {name} {count} times, not once")
    return text


def _strip_end(netlist):
    lines = netlist.rstrip().splitlines()
    while lines and lines[-1].strip().lower() in (".end", ""):
        lines.pop()
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise NoiseError("the netlist must not hold its own control block")
    return "\n".join(lines)


def find_switches(netlist, folder):
    """Every nfet_g5v0d10v5 with its flattened drain and source nets, from ngspice's expanded listing."""
    listing = Path(folder) / "noise_listing.txt"
    deck = f"{_strip_end(netlist)}\n.control\nset num_threads=1\nlisting e > {listing.name}\n.endc\n.end\n"
    # ngspice complains of an empty netlist when a batch run holds no analysis, so only the listing is checked
    listing.unlink(missing_ok=True)
    _ngspice(deck, folder, "noise_listing", strict=False)
    if not listing.exists():
        raise NoiseError("ngspice wrote no expanded listing")
    switches = []
    for line in listing.read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name, drain, _, source, _ = match.groups()
            switches.append(Switch(name.lower(), drain.lower(), source.lower()))
    return switches


def _values(output):
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            key, text = match.groups()
            try:
                values[key.lower()] = float(text.split(",")[0])
            except ValueError:
                continue
    return values


def split_contributions(values):
    """Per-device totals and their named components from the noise1 vectors (V^2/Hz)."""
    names = {key[len("onoise"):].lstrip("._"): value for key, value in values.items() if key.startswith("onoise")}
    names.pop("spectrum", None)
    totals, components = {}, {}
    for name, value in names.items():
        parent, _, suffix = max(name.rpartition("."), name.rpartition("_"), key=lambda part: len(part[0]))
        if parent in names and suffix in COMPONENT_SUFFIXES:
            components.setdefault(parent, {})[suffix] = value
        else:
            totals[name] = value
    return totals, components


def series_resistance(channel, series_noise, scale):
    """Drain plus source series resistance x from their kit noise, which is scale * x / (channel + x)^2."""
    ratio = series_noise / scale
    if ratio <= 0:
        return 0.0
    b = 1 - 2 * channel * ratio
    discriminant = b * b - 4 * ratio * ratio * channel * channel
    if discriminant < 0:
        raise NoiseError("series resistance noise is larger than any series resistor could give")
    return (b - math.sqrt(discriminant)) / (2 * ratio)


def split_series(channel, series_noise, scale, spectrum):
    """Series resistance of an on switch and whether its split was impossible but negligible."""
    try:
        return series_resistance(channel, series_noise, scale), False
    except NoiseError:
        # a driver device far from the output can show more series noise than its channel allows;
        # so small a share is counted at the series resistance that gives the most noise
        if abs(series_noise) > NEGLIGIBLE_SHARE * abs(spectrum):
            raise
        return channel, True


def check_contributions(contributions, components, replaced, spectrum):
    """Fail on a nan or negative contribution or component, except a replaced channel term."""
    tolerance = 1e-9 * abs(spectrum)
    for key, value in contributions.items():
        if not math.isfinite(value) or value < -tolerance:
            raise NoiseError(f"noise contribution of {key} is {value:.4g} V^2/Hz")
        for part, part_value in components.get(key, {}).items():
            if key in replaced and part == "id":
                continue
            if not math.isfinite(part_value) or part_value < -tolerance:
                raise NoiseError(f"noise contribution of {key} ({part}) is {part_value:.4g} V^2/Hz")


def estimate(netlist, output, source, antenna, temperature, frequency=2.45e9, folder=None, correct=True):
    """Run .noise at one frequency with the on-switch correction and return a Result."""
    folder = Path(folder or tempfile.mkdtemp(prefix="noise_"))
    folder.mkdir(parents=True, exist_ok=True)
    switches = find_switches(netlist, folder)
    kelvin = temperature + 273.15

    injectors = [f"inoise{i} {s.drain} {s.source} dc 0 ac 0" for i, s in enumerate(switches)]
    probes = []
    for s in switches:
        probes.append(f"print @{s.name}[vgs] @{s.name}[vth] @{s.name}[vds] @{s.name}[gds]")
    transfers = []
    for i, _ in enumerate(switches):
        transfers += [
            f"alter inoise{i} acmag=1",
            f"ac lin 1 {frequency:.6g} {frequency:.6g}",
            f"let transfer{i} = mag(v({output}))",
            f"print transfer{i}",
            f"alter inoise{i} acmag=0",
        ]
    control = [
        "set num_threads=1",
        "set sqrnoise",
        "op",
        f"print @{antenna}[r]",
        *probes,
        f"noise v({output}) {source} lin 1 {frequency:.6g} {frequency:.6g} 1",
        "setplot noise1",
        "print all",
        f"alter {source} acmag=0",
        *transfers,
    ]
    deck = "\n".join([_strip_end(netlist), "* injectors across every nfet_g5v0d10v5", *injectors,
                      ".control", *control, ".endc", ".end", ""])
    text = _ngspice(deck, folder, "noise_run")
    values = _values(text)

    for i, s in enumerate(switches):
        for quantity in ("vgs", "vth", "vds", "gds"):
            key = f"@{s.name}[{quantity}]"
            if key not in values:
                raise NoiseError(f"{key} was not printed")
            setattr(s, quantity, values[key])
        key = next((k for k in values if k.endswith(f"transfer{i}")), None)
        if key is None:
            raise NoiseError(f"transfer{i} was not printed")
        s.transfer = values[key]

    if "onoise_spectrum" not in values:
        raise NoiseError("the noise run printed no output spectrum")
    totals, components = split_contributions(values)
    if antenna.lower() not in totals:
        raise NoiseError(f"no noise contribution from the antenna resistor {antenna}")

    # the antenna's own noise temperature, from its share and the source-to-output gain of the same run
    resistance = values.get(f"@{antenna.lower()}[r]")
    if not resistance or not values.get("inoise_spectrum"):
        raise NoiseError(f"no resistance or input noise printed for {antenna}")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    held = totals[antenna.lower()] / (4 * BOLTZMANN * resistance * gain)
    if abs(held - REFERENCE_KELVIN) > ANTENNA_TOLERANCE:
        raise NoiseError(f"the antenna resistor {antenna} makes noise at {held:.1f} K, not 290 K")

    corrected = dict(totals)
    for s in switches:
        if s.name not in totals:
            raise NoiseError(f"{s.name} gave no noise contribution")
        s.kit = totals[s.name]
        if not (s.on and correct):
            continue
        parts = components.get(s.name, {})
        scale = 4 * BOLTZMANN * kelvin * s.transfer**2
        channel = 1 / s.gds
        try:
            series, s.unsplit = split_series(channel, parts.get("rd", 0.0) + parts.get("rs", 0.0), scale,
                                             values["onoise_spectrum"])
        except NoiseError as error:
            raise NoiseError(f"{s.name}: {error}") from None
        s.conductance = 1 / (channel + series)
        s.corrected = s.kit - parts.get("id", 0.0) + scale * channel / (channel + series) ** 2
        corrected[s.name] = s.corrected

    spectrum = values["onoise_spectrum"]
    check_contributions(corrected, components, {s.name for s in switches if s.on and correct}, spectrum)

    kit_total = sum(totals.values())
    if abs(kit_total - spectrum) > 1e-3 * max(abs(spectrum), abs(kit_total)) + 1e-9 * abs(spectrum):
        raise NoiseError(f"device contributions sum to {kit_total:.4g}, the output spectrum is {spectrum:.4g}")
    return Result(sum(corrected.values()), corrected[antenna.lower()], spectrum, corrected, switches)


def report(result, name, count=12):
    lines = [f"* {name}: .noise estimate, {sum(s.on for s in result.switches)} on nfet_g5v0d10v5 counted as 4kT G"]
    ranked = sorted(result.contributions.items(), key=lambda item: -abs(item[1]))
    for key, value in ranked[:count]:
        lines.append(f"*   {key:60s} {value:10.4g} V^2/Hz  {100 * value / result.total:6.2f} %")
    for s in result.switches:
        if s.on:
            lines.append(f"*   on switch {s.name}: kit {s.kit:.4g}, counted {s.corrected:.4g} V^2/Hz, g {1e3 * s.conductance:.4g} mS"
                         + (", series noise not split (below a millionth of the output)" if s.unsplit else ""))
    lines.append(f"{name}_db = {result.nf_db:.6g}")
    kit = result.kit_nf_db
    lines.append(f"{name}_correction_db = {result.nf_db - kit if math.isfinite(kit) else math.nan:.6g}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="deck without a control block, its antenna resistor held at 290 K by dtemp")
    parser.add_argument("--output", default="rxout")
    parser.add_argument("--source", default="vant")
    parser.add_argument("--antenna", default="rant")
    parser.add_argument("--name", default="nf")
    parser.add_argument("--frequency", type=float, default=2.45e9)
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    # under signoff's command bench the header and cells come from its files
    deck = Path(args.netlist).resolve()
    title, _, body = deck.read_text().partition("\n")
    body = resolve_includes(body, deck.parent)
    includes = [f".include {Path(os.environ[key]).resolve()}" for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                if os.environ.get(key)]
    dtemp = REFERENCE_KELVIN - 273.15 - args.temp
    try:
        if re.search(r"^\s*\.param\b.*\santenna_dtemp\s*=", body, re.IGNORECASE | re.MULTILINE):
            body = set_param(body, "antenna_dtemp", dtemp)
        else:
            includes.append(f".param antenna_dtemp={dtemp:.6g}")
        netlist = "\n".join([title, *includes, body])
        result = estimate(netlist, args.output, args.source, args.antenna, args.temp, args.frequency, args.folder)
    except NoiseError as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    print(report(result, args.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
