"""Error and power budget of the transmit baseband chain, and what it asks of its DACs.

The chain's allowed error vector is split into shares of error power, one for each block. Noise is cascaded
by the Friis formula from the DAC's own load noise, and every other error is taken relative to the signal, so
it adds in power wherever it arises. The DAC's rows are set against its share, the images against a Butterworth
filter, and the gain control and bias trim of the chain give the rows of the two phase-2 DACs.
"""

import dataclasses
import math
import tomllib
from pathlib import Path

from .current_steering.bias import size_loads
from .files import read_text
from .process import Process
from .spec import Reader, SpecError
from .spec import load as load_spec

BOLTZMANN = 1.380649e-23
# Reference temperature of the noise factor
FRIIS_KELVIN = 290.0
SINE_PAPR_DB = 10 * math.log10(2)
HIGHEST_ORDER = 8
ERRORS = ("ripple", "distortion")
TYPICAL = "tt"

KEYS = (
    "name", "process", "dac.spec", "dac.limits",
    "signal.channel_mhz", "signal.papr_db", "signal.transmitter_evm_pct", "signal.baseband_share",
    "signal.image_rejection_dbc", "signal.filter_droop_db", "signal.rates_msps",
    "dac.share",
    "vga.block", "vga.step_db", "vga.backoff_range_db", "vga.settling_us",
    "trim.bits", "trim.step_pct",
)
BLOCK_KEYS = ("name", "gain_db", "gain", "nf_db", "share", "error")


class ChainError(SpecError):
    """A chain file the tool refuses; the message is one line naming the key."""


@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    gain: float
    noise_factor: float
    share: float
    error: str


@dataclasses.dataclass(frozen=True)
class Chain:
    path: Path
    name: str
    process: Path
    dac: Path
    limits: Path
    channel_mhz: float
    papr_db: float
    transmitter_evm_pct: float
    baseband_share: float
    image_rejection_dbc: float
    filter_droop_db: float
    rates_msps: tuple
    dac_share: float
    stages: tuple
    vga: str
    vga_step_db: float
    backoff_range_db: float
    vga_settling_us: float
    trim_bits: int
    trim_step_pct: float

    @property
    def edge_mhz(self):
        return self.channel_mhz / 2


def db(value):
    return 10 * math.log10(value)


def ratio(decibels):
    return 10 ** (decibels / 10)


def snr_db_of_evm(evm_pct):
    """An error vector of rms size evm_pct % of the signal leaves this signal-to-error ratio."""
    return -20 * math.log10(evm_pct / 100)


def evm_pct_of_snr(snr_db):
    return 100 * 10 ** (-snr_db / 20)


def friis_terms(stages):
    """Each stage's term of the Friis formula, for stages in order, each a pair of power gain and noise factor,
    both linear."""
    terms, gain = [], 1.0
    for index, (stage_gain, factor) in enumerate(stages):
        terms.append(factor if index == 0 else (factor - 1) / gain)
        gain *= stage_gain
    return terms


def friis(stages):
    """Noise factor of stages in order, each a pair of power gain and noise factor, both linear."""
    return sum(friis_terms(stages))


def sinc_db(frequency, rate):
    """Gain of a zero-order hold at frequency, against its gain at DC."""
    x = math.pi * frequency / rate
    return 20 * math.log10(abs(math.sin(x) / x)) if x else 0.0


def butterworth_db(frequency, corner, order):
    """Attenuation of a Butterworth low-pass, a positive figure."""
    return 10 * math.log10(1 + (frequency / corner) ** (2 * order))


def butterworth_corner(edge, order, droop_db):
    """Corner at which the filter is droop_db down at edge."""
    return edge / (ratio(droop_db) - 1) ** (1 / (2 * order))


def least_order(edge, image, droop_db, needed_db):
    """Least Butterworth order that attenuates image by needed_db with droop_db at edge, or None."""
    for order in range(1, HIGHEST_ORDER + 1):
        if butterworth_db(image, butterworth_corner(edge, order, droop_db), order) >= needed_db:
            return order
    return None


def image_rejection_dbc(edge, rate, order, droop_db):
    """How far the first image of a tone at edge lies below the tone after the hold and the filter."""
    image = rate - edge
    hold = sinc_db(edge, rate) - sinc_db(image, rate)
    return hold + butterworth_db(image, butterworth_corner(edge, order, droop_db), order)


def widest_channel_mhz(rate, order, droop_db, needed_db):
    """Widest channel whose first image a filter of order keeps needed_db below the band edge, by bisection."""
    low, high = 0.0, rate / 2
    for _ in range(60):
        middle = (low + high) / 2
        if middle > 0 and image_rejection_dbc(middle, rate, order, droop_db) >= needed_db:
            low = middle
        else:
            high = middle
    return 2 * low


def signal_rms_lsb(bits, papr_db):
    """rms of a signal whose peaks reach either end of the code range, in LSB."""
    return (2 ** bits - 1) / 2 / 10 ** (papr_db / 20)


def quantisation_snr_db(bits, papr_db, rate, edge, dnl_lsb=0.0):
    """Signal over the quantisation noise that falls in the channel. Code widths spread evenly by up to dnl_lsb
    either way raise the noise by 1 + dnl_lsb**2, the mean cube of the width over its mean."""
    noise = (1 + dnl_lsb ** 2) / 12 * (2 * edge / rate)
    return db(signal_rms_lsb(bits, papr_db) ** 2 / noise)


def static_error_db(bits, papr_db, inl_lsb):
    """Signal over a static error of inl_lsb at every code, all of it counted in the channel."""
    return db(signal_rms_lsb(bits, papr_db) ** 2 / inl_lsb ** 2)


def spur_dbc(sfdr_dbc, papr_db):
    """A spur sfdr_dbc under a full-scale sine, against the mean power of a signal of papr_db that reaches full
    scale, which lies papr_db - 3 dB lower."""
    return sfdr_dbc - (papr_db - SINE_PAPR_DB)


def ripple_error(ripple_db):
    """Error power over signal of a gain that ripples by ripple_db peak to peak across the channel, counted as if
    no equaliser removed it."""
    amplitude = (10 ** (ripple_db / 20) - 1) / 2
    return amplitude ** 2 / 2


def ripple_db_of_error(error):
    return 20 * math.log10(1 + 2 * math.sqrt(2 * error))


def spread_db(values):
    """Largest over least of values, as a voltage ratio in dB."""
    return 20 * math.log10(max(values.values()) / min(values.values()))


def trim_range(sheets, typical):
    """Least and greatest factor that brings a current made across each sheet back to the typical one's."""
    return min(sheets.values()) / sheets[typical], max(sheets.values()) / sheets[typical]


def load(path):
    path = Path(path)
    text = read_text(path, ChainError, "a chain file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{path}: not a TOML file ({error})") from None
    _check_keys(table, path)
    read = Reader(table, path)
    try:
        return _build(read, table, path)
    except SpecError as error:
        raise ChainError(str(error)) from None


def _check_keys(table, path):
    tables = {key.partition(".")[0] for key in KEYS if "." in key}
    for key, value in table.items():
        if key == "block":
            continue
        if key in tables:
            if not isinstance(value, dict):
                raise ChainError(f"{path}: {key}: {value!r} is not a table")
            for inner in value:
                if f"{key}.{inner}" not in KEYS:
                    raise ChainError(f"{path}: {key}.{inner}: not a key of the chain")
        elif key not in KEYS:
            raise ChainError(f"{path}: {key}: not a key of the chain")


def _stage(entry, index, path):
    where = f"block[{index}]"
    if not isinstance(entry, dict):
        raise ChainError(f"{path}: {where}: {entry!r} is not a table")
    for key in entry:
        if key not in BLOCK_KEYS:
            raise ChainError(f"{path}: {where}.{key}: not a key of a block")
    read = Reader(entry, f"{path}: {where}")
    if read.has("gain_db") == read.has("gain"):
        raise ChainError(f"{path}: {where}: give gain_db or gain (a linear power gain), one of them")
    if read.has("gain"):
        gain = read.number("gain")
        if not gain > 0:
            raise ChainError(f"{path}: {where}.gain: {gain} is not a positive power gain")
    else:
        gain = ratio(read.number("gain_db", -100, 100))
    error = read.text("error")
    if error not in ERRORS:
        raise ChainError(f"{path}: {where}.error: {error!r} is not one of {', '.join(ERRORS)}")
    return Stage(name=read.name("name"), gain=gain, noise_factor=ratio(read.number("nf_db", 0, 100)),
                 share=read.number("share", 0, 1, strict=True), error=error)


def _build(read, table, path):
    blocks = table.get("block")
    if not blocks:
        raise ChainError(f"{path}: block: the chain has no stage after the DAC")
    if not isinstance(blocks, list):
        raise ChainError(f"{path}: block: not a list of tables")
    stages = tuple(_stage(entry, index, path) for index, entry in enumerate(blocks))
    names = [stage.name for stage in stages]
    if len(set(names)) != len(names):
        raise ChainError(f"{path}: block: a name is given twice ({', '.join(names)})")

    rates = read.get("signal.rates_msps")
    if not isinstance(rates, list) or not rates:
        raise ChainError(f"{path}: signal.rates_msps: {rates!r} is not a list of rates")
    for rate in rates:
        if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not 0 < rate < 1e5:
            raise ChainError(f"{path}: signal.rates_msps: {rate!r} is not a rate in MS/s")

    chain = Chain(
        path=path,
        name=read.name("name"),
        process=path.parent / read.text("process"),
        dac=path.parent / read.text("dac.spec"),
        limits=path.parent / read.text("dac.limits"),
        channel_mhz=read.number("signal.channel_mhz", 0, 1e4, strict=True),
        papr_db=read.number("signal.papr_db", SINE_PAPR_DB, 30),
        transmitter_evm_pct=read.number("signal.transmitter_evm_pct", 0, 100, strict=True),
        baseband_share=read.number("signal.baseband_share", 0, 1, strict=True),
        image_rejection_dbc=read.number("signal.image_rejection_dbc", 0, 200, strict=True),
        filter_droop_db=read.number("signal.filter_droop_db", 0, 20, strict=True),
        rates_msps=tuple(float(rate) for rate in rates),
        dac_share=read.number("dac.share", 0, 1, strict=True),
        stages=stages,
        vga=read.name("vga.block"),
        vga_step_db=read.number("vga.step_db", 0, 20, strict=True),
        backoff_range_db=read.number("vga.backoff_range_db", 0, 100),
        vga_settling_us=read.number("vga.settling_us", 0, 1e6, strict=True),
        trim_bits=read.number("trim.bits", 1, 16, integer=True),
        trim_step_pct=read.number("trim.step_pct", 0, 100, strict=True),
    )
    shares = chain.dac_share + sum(stage.share for stage in stages)
    if shares > 1 + 1e-12:
        raise ChainError(f"{path}: the shares of the DAC and the blocks add up to {shares:g}, more than 1")
    if chain.vga not in names:
        raise ChainError(f"{path}: vga.block: {chain.vga} is not a block of the chain ({', '.join(names)})")
    if 2 * chain.edge_mhz >= min(chain.rates_msps):
        raise ChainError(f"{path}: signal.channel_mhz: {chain.channel_mhz:g} MHz does not fit below the half "
                         f"rate of {min(chain.rates_msps):g} MS/s")
    return chain


def dac_limits(path):
    """The DAC's INL, DNL and SFDR limits from its locked limits file."""
    text = read_text(path, ChainError, "a limits file")
    try:
        rows = {row.get("name"): row for row in tomllib.loads(text).get("spec", [])}
    except (tomllib.TOMLDecodeError, AttributeError) as error:
        raise ChainError(f"{path}: not a limits file ({error})") from None
    found = {}
    for name, bound in (("inl", "max"), ("dnl", "max"), ("sfdr", "min")):
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ChainError(f"{path}: the {name} row has no {bound}")
        found[name] = float(value)
    return found


def study(chain):
    """Every figure of the budget, as a dict."""
    dac = load_spec(chain.dac)
    limits = dac_limits(chain.limits)
    process = Process.load(dac.process)
    loads = size_loads(dac, process)["ohm"]
    rate, edge = dac.update_rate_msps, chain.edge_mhz
    if rate not in chain.rates_msps:
        raise ChainError(f"{chain.path}: signal.rates_msps: {', '.join(f'{r:g}' for r in chain.rates_msps)} "
                         f"leaves out the DAC's own {rate:g} MS/s")

    # error allowed at the baseband's output
    allowed = chain.baseband_share * (chain.transmitter_evm_pct / 100) ** 2

    # noise of the DAC's loads from DC to the band edge, and the Friis cascade behind them
    peak_v = dac.full_scale_ma * 1e-3 * dac.load_ohm
    signal_v2 = peak_v ** 2 / ratio(chain.papr_db)
    floor_v2 = 4 * BOLTZMANN * FRIIS_KELVIN * 2 * dac.load_ohm * edge * 1e6
    load_noise = floor_v2 / signal_v2
    terms = friis_terms([(1.0, 1.0)] + [(stage.gain, stage.noise_factor) for stage in chain.stages])
    total_factor = sum(terms)
    stages = []
    for stage, term in zip(chain.stages, terms[1:]):
        noise = load_noise * term
        left = stage.share * allowed - noise
        entry = {"name": stage.name, "gain_db": db(stage.gain), "nf_db": db(stage.noise_factor),
                 "share": stage.share, "noise": noise, "left": left, "error": stage.error}
        if left > 0:
            entry["allowed"] = ripple_db_of_error(left) if stage.error == "ripple" else -db(left)
        stages.append(entry)

    # the DAC's share and what its rows give
    dac_allowed = chain.dac_share * allowed
    quantisation = quantisation_snr_db(dac.bits, chain.papr_db, rate, edge, limits["dnl"])
    noise_like = ratio(-quantisation) + load_noise
    spurs_allowed = dac_allowed - noise_like
    static = static_error_db(dac.bits, chain.papr_db, limits["inl"])
    spur = spur_dbc(limits["sfdr"], chain.papr_db)
    distortion = max(ratio(-static), ratio(-spur))
    dac_error = noise_like + distortion
    rows = [
        {"row": "bits", "limit": f"{dac.bits}", "gives_db": quantisation_snr_db(dac.bits, chain.papr_db, rate, edge),
         "needs_db": -db(dac_allowed), "what": "quantisation noise in the channel"},
        {"row": "dnl", "limit": f"{limits['dnl']:g} LSB", "gives_db": quantisation,
         "needs_db": -db(dac_allowed), "what": "quantisation noise with the code widths spread"},
        {"row": "inl", "limit": f"{limits['inl']:g} LSB", "gives_db": static,
         "needs_db": -db(spurs_allowed) if spurs_allowed > 0 else None,
         "what": "static error of the limit at every code"},
        {"row": "sfdr", "limit": f"{limits['sfdr']:g} dBc", "gives_db": spur,
         "needs_db": -db(spurs_allowed) if spurs_allowed > 0 else None,
         "what": "largest spur against the signal's mean power"},
        {"row": "all rows", "limit": "", "gives_db": -db(dac_error), "needs_db": -db(dac_allowed),
         "what": "the DAC's whole error"},
    ]
    for row in rows:
        row["margin_db"] = None if row["needs_db"] is None else row["gives_db"] - row["needs_db"]

    # the whole baseband with the DAC at its rows and each block at its allowance
    spent = dac_error + load_noise * (total_factor - 1) + sum(max(stage["left"], 0) for stage in stages)

    # images at each rate
    images = []
    for each in chain.rates_msps:
        image = each - edge
        before = sinc_db(edge, each) - sinc_db(image, each)
        order = least_order(edge, image, chain.filter_droop_db, chain.image_rejection_dbc - before)
        entry = {"rate_msps": each, "image_mhz": image, "droop_db": -sinc_db(edge, each),
                 "image_dbc": before, "filter_db": chain.image_rejection_dbc - before, "order": order}
        if order is not None:
            corner = butterworth_corner(edge, order, chain.filter_droop_db)
            entry.update(corner_mhz=corner, rejection_dbc=image_rejection_dbc(edge, each, order, chain.filter_droop_db),
                         widest_mhz=widest_channel_mhz(each, order, chain.filter_droop_db, chain.image_rejection_dbc))
        images.append(entry)

    # levels through the chain in dBm of the differential voltage across 100 ohm
    peak_dbm = db(peak_v ** 2 / (2 * dac.load_ohm) / 1e-3)
    levels = _mean_levels(chain, peak_dbm)

    # the VGA's range and the string DAC that sets it
    spread = spread_db(loads)
    tolerance = dac.full_scale_tolerance_pct / 100
    current_db = 20 * math.log10((1 + tolerance) / (1 - tolerance))
    needed = chain.backoff_range_db + spread + current_db
    steps = math.ceil(needed / chain.vga_step_db - 1e-9)
    string_bits = math.ceil(math.log2(steps + 1) - 1e-12)
    string = {"range_db": needed, "backoff_db": chain.backoff_range_db, "load_spread_db": spread,
              "current_spread_db": current_db, "steps": steps, "bits": string_bits,
              "covers_db": (2 ** string_bits - 1) * chain.vga_step_db, "loads_ohm": dict(loads)}

    # the bias trim against the poly sheet resistance
    resistor = process.load_resistor
    sheets = {name: resistor.corner(name)["sheet_ohm"] for name in process.corners}
    if TYPICAL not in sheets:
        raise ChainError(f"{process.path}: load_resistor has no {TYPICAL} corner to trim to")
    low, high = trim_range(sheets, TYPICAL)
    trim_step = 100 * (high - low) / (2 ** chain.trim_bits - 1)
    least_bits = math.ceil(math.log2(100 * (high - low) / chain.trim_step_pct + 1) - 1e-12)
    if trim_step > chain.trim_step_pct:
        raise ChainError(f"{chain.path}: trim.bits: {chain.trim_bits} bits give a step of {trim_step:.3f} %, past "
                         f"trim.step_pct of {chain.trim_step_pct:g} %, and {least_bits} bits are needed")
    dnl = min(0.5, math.floor((chain.trim_step_pct / trim_step - 1) * 10 + 1e-9) / 10)
    trim = {"bits": chain.trim_bits, "low": low, "high": high, "step_pct": trim_step, "least_bits": least_bits,
            "dnl_lsb": dnl, "sheets_ohm": sheets}

    return {
        "name": chain.name, "dac": dac.name, "channel_mhz": chain.channel_mhz, "rate_msps": rate,
        "papr_db": chain.papr_db, "transmitter_evm_pct": chain.transmitter_evm_pct,
        "baseband_evm_pct": 100 * math.sqrt(allowed), "baseband_snr_db": -db(allowed),
        "signal_dbm": peak_dbm - chain.papr_db, "load_noise_db": -db(load_noise), "chain_nf_db": db(total_factor),
        "dac_share": chain.dac_share, "dac_sndr_db": -db(dac_allowed),
        "dac_sfdr_dbc": -db(spurs_allowed) + (chain.papr_db - SINE_PAPR_DB) if spurs_allowed > 0 else None,
        "dac_rows": rows, "stages": stages, "spent_evm_pct": 100 * math.sqrt(spent),
        "margin_share": 1 - chain.dac_share - sum(stage.share for stage in chain.stages),
        "images": images, "levels": levels, "string": string, "trim": trim,
        "vga_step_db": chain.vga_step_db, "vga_settling_us": chain.vga_settling_us,
        "trim_step_limit_pct": chain.trim_step_pct,
    }


def _mean_levels(chain, peak_dbm):
    """Mean power after each block, with the DAC's signal at its lowest level and at the top of its back-off
    range, as the thesis' Table 6 gives them."""
    levels = []
    mean = peak_dbm - chain.papr_db
    largest = mean + chain.backoff_range_db
    levels.append({"name": "dac", "gain_mean_db": None, "gain_largest_db": None, "mean_dbm": mean,
                   "largest_dbm": largest})
    for stage in chain.stages:
        at_mean = db(stage.gain)
        at_largest = at_mean - chain.backoff_range_db if stage.name == chain.vga else at_mean
        mean, largest = mean + at_mean, largest + at_largest
        levels.append({"name": stage.name, "gain_mean_db": at_mean, "gain_largest_db": at_largest,
                       "mean_dbm": mean, "largest_dbm": largest})
    return levels


def _figure(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def markdown(found):
    """The study as tables, in the order that doc/chain_budget.rst takes them."""
    lines = [f"# Chain budget of {found['name']}", "",
             f"{found['channel_mhz']:g} MHz channel at {found['rate_msps']:g} MS/s, signal {found['papr_db']:g} dB "
             f"peak over mean. Transmitter EVM {found['transmitter_evm_pct']:g} %, baseband "
             f"{found['baseband_evm_pct']:.2f} % ({found['baseband_snr_db']:.1f} dB). DAC mean power "
             f"{found['signal_dbm']:.1f} dBm, its loads' noise {found['load_noise_db']:.1f} dB under it, noise figure "
             f"of the blocks behind it {found['chain_nf_db']:.2f} dB.", "",
             "## The DAC's share", "",
             f"Share {found['dac_share']:g}: SNDR at least {found['dac_sndr_db']:.1f} dB in the channel, SFDR at "
             f"least {_figure(found['dac_sfdr_dbc'])} dBc of a full-scale sine.", "",
             "| row | limit | gives (dB) | needs (dB) | margin (dB) | counted as |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in found["dac_rows"]:
        lines.append(f"| {row['row']} | {row['limit']} | {row['gives_db']:.1f} | {_figure(row['needs_db'])} | "
                     f"{_figure(row['margin_db'])} | {row['what']} |")
    lines += ["", "## The blocks' shares", "",
              "| block | gain (dB) | NF (dB) | share | noise (dB) | allowed error | counted as |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for stage in found["stages"]:
        allowed = stage.get("allowed")
        if allowed is None:
            text = "none left after its noise"
        elif stage["error"] == "ripple":
            text = f"{allowed:.2f} dB peak to peak"
        else:
            text = f"{allowed:.1f} dBc"
        lines.append(f"| {stage['name']} | {stage['gain_db']:.1f} | {stage['nf_db']:.1f} | {stage['share']:g} | "
                     f"{-db(stage['noise']):.1f} | {text} | {stage['error']} |")
    lines += ["", f"Margin share {found['margin_share']:.2f}. With the DAC at its rows and every block at its "
                  f"allowance, the baseband's EVM is {found['spent_evm_pct']:.2f} %.", "",
              "## Images", "",
              "| rate (MS/s) | first image (MHz) | droop at the edge (dB) | image under the edge before the filter (dB) "
              "| filter must give (dB) | least order | corner (MHz) | image under the edge after it (dB) | "
              "widest channel at that order (MHz) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for image in found["images"]:
        lines.append(f"| {image['rate_msps']:g} | {image['image_mhz']:g} | {image['droop_db']:.2f} | "
                     f"{image['image_dbc']:.1f} | {image['filter_db']:.1f} | {image['order'] or 'none'} | "
                     f"{_figure(image.get('corner_mhz'), 2)} | {_figure(image.get('rejection_dbc'))} | "
                     f"{_figure(image.get('widest_mhz'))} |")
    lines += ["", "## Levels", "",
              "| block | gain, lowest DAC level (dB) | gain, highest (dB) | mean power, lowest (dBm) | "
              "mean power, highest (dBm) |", "| --- | --- | --- | --- | --- |"]
    for level in found["levels"]:
        lines.append(f"| {level['name']} | {_figure(level['gain_mean_db'])} | {_figure(level['gain_largest_db'])} | "
                     f"{level['mean_dbm']:.1f} | {level['largest_dbm']:.1f} |")
    string, trim = found["string"], found["trim"]
    lines += ["", "## Phase-2 DACs", "",
              f"VGA range {string['range_db']:.2f} dB: back-off {string['backoff_db']:g}, loads "
              f"{string['load_spread_db']:.2f}, full-scale tolerance {string['current_spread_db']:.2f}. "
              f"{string['steps']} steps of {found['vga_step_db']:g} dB need {string['bits']} bits, which cover "
              f"{string['covers_db']:g} dB.", "",
              f"Bias trim from {trim['low']:.4f} to {trim['high']:.4f} of the typical current, "
              f"{trim['bits']} bits give a step of {trim['step_pct']:.3f} % against at most "
              f"{found['trim_step_limit_pct']:g} %, which needs {trim['least_bits']} bits.", "",
              "| DAC | row | limit | unit | reason |", "| --- | --- | --- | --- | --- |"]
    for row in phase2_rows(found):
        lines.append(f"| {row['dac']} | {row['row']} | {row['limit']} | {row['unit']} | {row['reason']} |")
    return "\n".join(lines) + "\n"


def phase2_rows(found):
    """Rows of the two phase-2 DACs that the budget sets, each with its limit, unit and reason."""
    string, trim = found["string"], found["trim"]
    step = found["vga_step_db"]
    return [
        {"dac": "vgastring", "row": "bits", "limit": f"{string['bits']}", "unit": "bits",
         "reason": f"{string['steps']} steps of {step:g} dB span the VGA's {string['range_db']:.2f} dB"},
        {"dac": "vgastring", "row": "monotonic", "limit": "yes", "unit": "",
         "reason": "a higher code must never lower the gain, since the gain is stepped one code at a time"},
        {"dac": "vgastring", "row": "dnl", "limit": "0.5 max", "unit": "LSB",
         "reason": f"each step lies between {step / 2:g} and {1.5 * step:g} dB"},
        {"dac": "vgastring", "row": "inl", "limit": "0.5 max", "unit": "LSB",
         "reason": f"the gain lands within {step / 2:g} dB of its code's value, nearer it than any other code's"},
        {"dac": "vgastring", "row": "settling", "limit": f"{found['vga_settling_us']:g} max", "unit": "us",
         "reason": "a gain change lands between OFDM symbols and must be over within a few microseconds of "
                   "cyclic prefix"},
        {"dac": "trim6", "row": "bits", "limit": f"{trim['bits']}", "unit": "bits",
         "reason": f"{trim['least_bits']} bits are the fewest with a step of at most "
                   f"{found['trim_step_limit_pct']:g} % over the range"},
        {"dac": "trim6", "row": "range_low", "limit": f"{math.floor(trim['low'] * 1000) / 1000:.3f} max",
         "unit": "of typical", "reason": "restores the bias where the poly sheet resistance is lowest"},
        {"dac": "trim6", "row": "range_high", "limit": f"{math.ceil(trim['high'] * 1000) / 1000:.3f} min",
         "unit": "of typical", "reason": "restores the bias where the poly sheet resistance is highest"},
        {"dac": "trim6", "row": "step", "limit": f"{found['trim_step_limit_pct']:g} max", "unit": "%",
         "reason": "the trimmed bias is at most one step above what the op-amps need"},
        {"dac": "trim6", "row": "monotonic", "limit": "yes", "unit": "",
         "reason": "the power-up search walks the codes and stops at the first that is enough"},
        {"dac": "trim6", "row": "dnl", "limit": f"{trim['dnl_lsb']:g} max", "unit": "LSB",
         "reason": f"the largest step, {1 + trim['dnl_lsb']:g} times the nominal {trim['step_pct']:.3f} %, stays "
                   f"within the step row"},
    ]
