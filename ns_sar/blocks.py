# -----------------------------------------------------------------------------
# blocks.py                Block runs that set the model's parameters
# -----------------------------------------------------------------------------

import json
import os
import re
import subprocess
from pathlib import Path

from ns_sar import parameters as p
from ns_sar.waveform import WaveformError, column, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
TROUBLE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|unknown parameter", re.IGNORECASE | re.MULTILINE)
RPPD_NOISE = re.compile(r"^onoise_total_n\.(\S+)_body thermal noise = (\S+)", re.MULTILINE)

#---- Run settings ---------------------------------------------------------------
PERIOD = 488.28125e-9
T_CLOCK = 100e-9
DECISIONS = 16
# Pair-1 ramp about the preamp's own zero, wide enough for a 3 sigma latch
# offset behind the preamp's gain; a trip outside it is searched again wider.
RAMP_SPANS = (3e-3, 12e-3)
DECISION_DELAY = 200e-9
ALPHA_BIT = 5
T_FIRST = 100e-9
SLOT = 150e-9

NOISE_NOTE = ("opamp_noise_uv, comparator_noise_uv, opamp_flicker_1hz_uv and "
              "opamp_flicker_corner_hz are estimates from .noise at the operating point, "
              "and noise_0p1_10hz_uv and noise_band_uv (0.1 Hz to 2 kHz, noise2_ in second "
              "order) are estimates built on them and on kT/C: ngspice has no periodic "
              "noise analysis")


class BlockError(RuntimeError):
    pass


#---- Decks ------------------------------------------------------------------------
def inline(path, seen=()):
    """A deck with every .include under the project written out in place."""
    if path in seen:
        raise BlockError(f"{path} includes itself")
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match and match.group(1).startswith(str(ROOT)):
            lines += inline(Path(match.group(1)), seen + (path,))
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, params, control):
    body = inline(DECKS / deck)
    overrides = [f".param {name}={value!r}" for name, value in params.items()]
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]
                     + overrides + [control, ".end", ""])


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (models / name).is_file():
            raise BlockError(f"no model library {models / name}")
        lines.append(f"osdi {models / name}")
    return "\n".join(lines) + "\n"


def header_param(header, name):
    for line in Path(header).read_text().splitlines():
        match = PARAM.match(line)
        if match and match.group(1).lower() == name:
            try:
                return float(match.group(2))
            except ValueError:
                break
    raise BlockError(f"{header} sets no numeric .param {name}")


def header_temperature(header):
    found = TEMP.findall(Path(header).read_text())
    if len(found) != 1:
        raise BlockError(f"{header} sets .temp {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{header}: .temp {found[0]} is not a number") from None


def shared_devices(netlist):
    """NMOS of the bias, preamp and latch, whose draws every deck must share."""
    text = Path(netlist).read_text()
    draws = []
    for cell, path in (("bias", "xbias"), ("preamp", "xcmp.xpreamp"), ("latch", "xcmp.xlatch")):
        match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise BlockError(f"{netlist} holds no {cell}")
        names = re.findall(r"^(x\w+)\s.*\bsg13_lv_nmos\b", match.group(1),
                           re.IGNORECASE | re.MULTILINE)
        if not names:
            raise BlockError(f"the {cell} has no sg13_lv_nmos")
        draws += [f"@n.{path}.{name.lower()}.nsg13_lv_nmos[delvto]" for name in names]
    return draws


class Session:
    """ngspice runs of one sample in one folder, with their CPU time."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.cpu = 0.0
        self.runs = {}
        self.signature = None
        self.draws = shared_devices(self.netlist)

    def run(self, name, deck, params, control, prints=()):
        control = control.replace("SIGNATURE", "\n".join(f"print {draw}" for draw in self.draws))
        control = control.replace("PRINTS", "\n".join(f"print {item}" for item in prints))
        (self.folder / f"{name}.sp").write_text(
            compose(deck, self.header, self.netlist, params, control))
        before = os.times()
        # Notes on stderr would split the printed lines, so they get a file of their own
        with open(self.folder / f"{name}.log", "w") as log, \
                open(self.folder / f"{name}.err", "w") as notes:
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                 stderr=notes)
        after = os.times()
        cpu = (after.children_user - before.children_user
               + after.children_system - before.children_system)
        self.runs[name] = self.runs.get(name, 0.0) + cpu
        self.cpu += cpu
        log = self.folder / f"{name}.log"
        text = log.read_text(errors="replace") + (self.folder / f"{name}.err").read_text(
            errors="replace")
        trouble = TROUBLE.search(text)
        if trouble:
            raise BlockError(f"{name}: '{trouble.group(0).strip()}' in {log}")
        if run.returncode != 0:
            raise BlockError(f"{name}: ngspice exited {run.returncode}; see {log}")
        figures = p.read_figures(log)
        self.check_draw(name, figures)
        return figures

    def check_draw(self, name, figures):
        signature = [p.figure(figures, draw) for draw in self.draws]
        if self.signature is None:
            self.signature = signature
        elif signature != self.signature:
            raise BlockError(f"{name}: the mismatch draw of the bias and comparator differs "
                             "from the first deck's, so the decks do not share one sample")

    def table(self, name):
        try:
            return read_table(self.folder / name)
        except WaveformError as error:
            raise BlockError(str(error)) from None


#---- Comparator -------------------------------------------------------------------
SWEEPS = """
.control
set wr_singlescale
set wr_vecnames
op
SIGNATURE
dc vpair1 -30m 30m 0.25m
let y = v(xcmp.prep) - v(xcmp.pren)
wrdata pair1.dat y
dc vpair2 -150m 150m 1m
let y = v(xcmp.prep) - v(xcmp.pren)
wrdata pair2.dat y
.endc
"""

# Pair-2 inputs of the large-signal transfer as (start, stop, step), volts
# outp - outn: 10 mV steps over the loop's normal range, then 100 mV steps
# to beyond the op-amp's swing, where the pair is steered through.
TRANSFER_SWEEPS = ((-60e-3, 60e-3, 10e-3), (-0.6, 0.6, 0.1))
BALANCE_GAIN = 1e4

TRANSFER = """
.control
set wr_singlescale
set wr_vecnames
SIGNATURE
{sweeps}
.endc
"""

TRANSFER_SWEEP = """dc vpair2 {start!r} {stop!r} {step!r}
let y = v(xcmp.prep) - v(xcmp.pren)
wrdata transfer_{index}.dat v(pair1) y"""

RAMP = """
.control
set wr_singlescale
set wr_vecnames
SIGNATURE
save v(topn) v(topp) v(cmp)
tran 100n {stop}
let pair1 = v(topn) - v(topp)
wrdata ramp.dat pair1 v(cmp)
.endc
"""

# Noise runs keep the default solver, because KLU gives wrong .noise results.
# The integrated output noise over the preamp's gain is an estimate of the
# comparator's input noise: ngspice has no periodic noise analysis.
POINT = """
.control
SIGNATURE
tf v(xcmp.prep, xcmp.pren) vpair1
let pair1_gain = transfer_function
print pair1_gain
tf v(xcmp.prep, xcmp.pren) vpair2
let pair2_gain = transfer_function
print pair2_gain
noise v(xcmp.prep, xcmp.pren) vpair1 dec 10 1k 10g 1
print onoise_total
print all > comparator_noise.txt
.endc
"""


def comparator(session, vdd):
    session.run("comparator_sweep", "comparator.sp", {}, SWEEPS)
    pair1 = session.table("pair1.dat")
    pair2 = session.table("pair2.dat")
    v1, y1 = column(pair1, "v-sweep"), column(pair1, "y")
    v2, y2 = column(pair2, "v-sweep"), column(pair2, "y")
    centre = p.crossing(v1, y1, 0.0)

    trip = keep_above = None
    for span in RAMP_SPANS:
        ramp = comparator_ramp(session, centre, span)
        time = column(ramp, "time")
        edges = [T_CLOCK + index * PERIOD for index in range(DECISIONS)]
        samples = p.decisions(time, column(ramp, "pair1"), column(ramp, "cmp"), edges,
                              DECISION_DELAY, vdd / 2)
        try:
            trip, keep_above = p.trip_point(samples)
            break
        except p.ParameterError:
            if span == RAMP_SPANS[-1]:
                raise

    # Pair-2 input that puts the preamp output where the trip point does
    level = value_at(v1, y1, trip) if v1[0] <= trip <= v1[-1] else None
    if level is None:
        raise BlockError(f"comparator trip {trip * 1e3:.2f} mV lies outside the pair-1 sweep")
    cancel = p.crossing(v2, y2, level)

    levels, transfer = pair2_transfer(session, level, y1[-1] > y1[0])

    point = session.run("comparator_point", "comparator.sp", {"v1": 0.0, "v2": cancel}, POINT)
    gain1 = p.figure(point, "pair1_gain")
    gain2 = p.figure(point, "pair2_gain")
    noise = p.figure(point, "onoise_total")
    resistor_noise(session.folder / "comparator_noise.txt", "xcmp.xpreamp.")
    return {
        "comparator_offset": trip,
        "keep_above": keep_above,
        "preamp_zero": centre,
        "pair2_cancel": cancel,
        "pair1_gain": gain1,
        "pair2_gain": gain2,
        "gm_ratio": gain2 / gain1,
        "comparator_noise": p.referred_noise(noise, gain1),
        "preamp_output_noise": noise,
        "pair2_levels": levels,
        "pair2_transfer": transfer,
    }


def pair2_transfer(session, level, rising):
    """Pair-1 voltage that each pair-2 input is worth at the trip level.

    A loop of gain BALANCE_GAIN, signed by pair 1's own gain, moves pair 1
    until the preamp output sits at the trip level, so that each DC point of
    a pair-2 sweep is a balance. The two sweeps share the point at 0.
    """
    sweeps = "\n".join(TRANSFER_SWEEP.format(start=start, stop=stop, step=step, index=index)
                       for index, (start, stop, step) in enumerate(TRANSFER_SWEEPS))
    params = {"balance": BALANCE_GAIN if rising else -BALANCE_GAIN, "level": level}
    session.run("comparator_transfer", "comparator.sp", params, TRANSFER.format(sweeps=sweeps))
    points = {}
    for index in range(len(TRANSFER_SWEEPS)):
        table = session.table(f"transfer_{index}.dat")
        for v2, v1, y in zip(column(table, "v-sweep"), column(table, "pair1"),
                             column(table, "y")):
            points[round(v2, 6)] = (v1, y)
    levels = sorted(points)
    transfer = p.balance_transfer(levels, [points[v2][0] for v2 in levels], level,
                                  [points[v2][1] for v2 in levels])
    return [float(v2) for v2 in levels], transfer


def comparator_ramp(session, centre, span):
    """Decisions of one ramp; a decision that stops the time step is moved aside.

    An input that lands exactly on the trip point leaves the latch near its
    metastable point, where the simulator can stop with "timestep too small".
    The ramp is then run once more, shifted by half a decision.
    """
    stop = T_CLOCK + DECISIONS * PERIOD
    half = span / DECISIONS
    for shift in (0.0, half):
        start = centre - span + shift
        params = {"v1": start, "v1_start": start, "v1_stop": centre + span + shift,
                  "t_ramp": DECISIONS * PERIOD}
        try:
            session.run("comparator_ramp", "comparator.sp", params, RAMP.format(stop=stop))
            return session.table("ramp.dat")
        except BlockError as error:
            if "timestep too small" not in str(error).lower() or shift:
                raise


def resistor_noise(path, prefix):
    """Every poly resistor under prefix must add thermal noise to the output."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    found = [(name, value) for name, value in RPPD_NOISE.findall(text) if name.startswith(prefix)]
    if not found:
        raise BlockError(f"{path}: no poly resistor under {prefix} in the noise summary")
    for name, value in found:
        if not float(value) > 0:
            raise BlockError(f"{path}: the poly resistor {name} adds no thermal noise")


#---- Array, integrator and op-amp -------------------------------------------------
# G comes from the tracking input at 2 kHz, referred to the residue at the
# converter's differential input, so that the loop reads Vint = G * residue.
# The integration network's output noise is referred through G, an estimate
# for the same reason as the comparator's.
# ngspice's capacitor table cuts long names, so the integrator's units are
# printed one by one.
ARRAY = """
.control
set wr_singlescale
set wr_vecnames
op
SIGNATURE
let opamp_input = v(xint.sump) - v(xint.sumn)
let opamp_output = v(outp) - v(outn)
print opamp_input opamp_output
show c : capacitance > capacitors.txt
PRINTS

alter @vtrack[dc] = {vdd}
alter @vtop[dc] = 0
alter @vrequest[dc] = 0
alter @vinteg[dc] = {vdd}
ac lin 1 2k 2k
let out = v(outp) - v(outn)
let in = v(vinp) - v(vinn)
let g_out_real = real(out)
let g_out_imag = imag(out)
let g_in = real(in)
print g_out_real g_out_imag g_in

* Noise in the state of the G run, tracking included. With tracking off the
* top plates hang on the op-amp inputs alone, and some slow_cold samples found
* no operating point there.
noise v(outp, outn) vinp dec 5 100 1g 1
print onoise_total
print all > integrator_noise.txt
setplot noise1
wrdata integrator_spectrum.dat onoise_spectrum

* The loop's DC transfer from vloop, as .tf would give it. ngspice 45 stops
* with a segmentation fault in .tf once the deck holds a .nodeset, so it is
* read from an AC run at 1 uHz, where each 1 TH inductor is 6.3 MOhm against
* over 1e16 Ohm of C3: the real part matches .tf within 1e-7.
alter @vtrack[dc] = 0
alter @vtop[dc] = {vdd}
alter @vrequest[dc] = {vdd}
alter @vinteg[dc] = 0
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vloop[acmag] = 1
ac lin 1 1e-6 1e-6
let loop_transfer = real(v(xint.sump) - v(xint.sumn))
print loop_transfer
alter @vloop[acmag] = 0

* The transient starts from the DC levels, so they are set to its start. With
* 1 TH or 1 kH in the DC feedback its time step collapses at an edge, so the
* inductors drop to 1 H, whose 41 kHz resonance on the op-amp inputs leaves
* the loop as open over the 1 us run. The step is held to 1 ns, the edges'
* time: left free, it collapsed at the release of the top plates at 41 ns in
* one slow_hot sample ('Timestep too small' at node track).
alter @vtrack[dc] = 0
alter @vinteg[dc] = 0
alter @lfb_p[inductance] = 1
alter @lfb_n[inductance] = 1
alter @vtop[dc] = {vdd}
alter @vrequest[dc] = {vdd}
save v(topp) v(topn)
tran 20n {stop} 0 1n
wrdata steps.dat v(topp) v(topn)
.endc
"""


# Integrator capacitors as (parameter, instance in the network, unit cell)
INTEGRATOR_CAPS = (
    ("c3_p", "xcp", "integrator_c3"), ("c3_n", "xcn", "integrator_c3"),
    ("hold_a_p", "xhap.xc", "integrator_hold"), ("hold_a_n", "xhan.xc", "integrator_hold"),
    ("hold_b_p", "xhbp.xc", "integrator_hold"), ("hold_b_n", "xhbn.xc", "integrator_hold"),
)


def integrator_capacitors(lines):
    """Printed capacitance of every MIM unit of C3 and the held capacitors, by parameter."""
    units = {cell: p.subckt_units(lines, cell) for cell in {cell for *_, cell in INTEGRATOR_CAPS}}
    return {name: [f"@c.xint.xnet.{instance}.{unit}.c1[capacitance]" for unit in units[cell]]
            for name, instance, cell in INTEGRATOR_CAPS}


def array(session, vref, vdd):
    stop = T_FIRST + 2 * SLOT + 20e-9
    capacitors = integrator_capacitors(inline(DECKS / "array.sp"))
    figures = session.run("array", "array.sp", {"t_first": T_FIRST, "slot": SLOT},
                          ARRAY.format(vdd=vdd, stop=stop),
                          [name for names in capacitors.values() for name in names])

    units = p.array_units(p.read_capacitances(session.folder / "capacitors.txt"))
    weights = {}
    totals = {}
    for side in "pn":
        weights[side], totals[side] = p.bit_weights(units[side])

    steps = session.table("steps.dat")
    time = column(steps, "time")
    before, middle, end = T_FIRST - 5e-9, T_FIRST + SLOT - 5e-9, T_FIRST + 2 * SLOT + 15e-9
    step_p = p.step_size(time, column(steps, "topp"), before, middle, end)
    step_n = -p.step_size(time, [-value for value in column(steps, "topn")], before, middle,
                          end)
    shares = {side: weights[side][ALPHA_BIT] / p.UNITS for side in "pn"}
    alpha, alpha_p, alpha_n = p.attenuation(step_p, step_n, shares["p"], shares["n"], vref)

    gain = p.opamp_gain(p.figure(figures, "loop_transfer"))
    offset = p.opamp_offset(p.figure(figures, "opamp_input"), gain)
    integrator = p.integrator_gain(p.figure(figures, "g_out_real"),
                                   p.figure(figures, "g_out_imag"), p.figure(figures, "g_in"))
    noise = p.figure(figures, "onoise_total")
    resistor_noise(session.folder / "integrator_noise.txt", "xint.")
    spectrum = session.table("integrator_spectrum.dat")
    flicker, white, corner = p.flicker_fit(
        column(spectrum, "frequency"),
        [(value / integrator) ** 2 for value in column(spectrum, "onoise_spectrum")])
    found = {name: p.capacitance_sum(figures, names) for name, names in capacitors.items()}
    for held in "ab":
        sides = [p.held_gain(found[f"c3_{side}"], found[f"hold_{held}_{side}"], gain)
                 for side in "pn"]
        found[f"g_{held}"] = sum(sides) / 2
    found.update({
        "weights_p": weights["p"],
        "weights_n": weights["n"],
        "ctot_p": totals["p"],
        "ctot_n": totals["n"],
        "alpha": alpha,
        "alpha_p": alpha_p,
        "alpha_n": alpha_n,
        "gain_g": integrator,
        "opamp_gain": gain,
        "opamp_gain_db": p.decibel(gain),
        "opamp_offset": offset,
        "opamp_noise": p.referred_noise(noise, integrator),
        "opamp_flicker": flicker,
        "opamp_white_density": white,
        "opamp_flicker_corner": corner,
        "integrator_output_noise": noise,
    })
    return found


#---- Held capacitors -------------------------------------------------------------
# A pair copies at 14 to 15.5 of one conversion and transfers from 0.5 to
# 3.5 of the next but one. Its change is read from the charge that the transfer moves,
# not from the voltage across H. The copy's injection lifts both floating
# plates by over 0.1 V, and charge that leaks from plate a is restored by the
# output at the transfer, so neither shows in that charge as it does in the
# voltage.
HOLD_CYCLES = 17
HOLD_TRANSFER = 3
HOLD_COPY = 200e-9
HOLD_MOVE = 300e-9
HOLD_HELD = 0.2
HOLD_CF = 3.6e-12

HOLD = """
.control
set wr_singlescale
set wr_vecnames
SIGNATURE
save v(int_ap) v(int_an) v(int_bp) v(int_bn)
tran 50n {stop}
PRINTS
wrdata hold.dat v(int_ap) v(int_an) v(int_bp) v(int_bn)
.endc
"""


def hold(session, opamp_gain):
    """Change of each held pair from its copy to its transfer, and c from it."""
    transfer = HOLD_COPY + HOLD_CYCLES * PERIOD
    names = {f"{held}_{side}": [f"@c.xh{held}{side}.xc.{unit}.c1[capacitance]"
                                for unit in p.subckt_units(inline(DECKS / "hold.sp"),
                                                           "integrator_hold")]
             for held in "ab" for side in "pn"}
    params = {"held": HOLD_HELD, "cf": HOLD_CF, "t_copy": HOLD_COPY, "t_move": HOLD_MOVE,
              "t_transfer": transfer}
    end = transfer + HOLD_TRANSFER * PERIOD
    figures = session.run("hold", "hold.sp", params, HOLD.format(stop=end),
                          [name for group in names.values() for name in group])
    table = session.table("hold.dat")
    time = column(table, "time")
    found = {}
    for held in "ab":
        steps = [p.charge_step(time, column(table, f"int_{held}{side}"), transfer, end)
                 for side in "pn"]
        hold = [p.capacitance_sum(figures, names[f"{held}_{side}"]) for side in "pn"]
        change = p.transfer_change(steps, hold, HOLD_CF, HOLD_HELD)
        found[f"hold_droop_{held}"] = change
        found[f"c_{held}"] = p.held_decay(change, opamp_gain)
    return found


#---- Op-amp swing ----------------------------------------------------------------
# Differential input of the op-amp that is driven to either limit
SWING_DRIVE = 0.2

SWING = """
.control
SIGNATURE
alter @vdrive[dc] = {drive}
op
let swing_high = v(amp_outp) - v(amp_outn)
let swing_high_input = v(amp_inp) - v(amp_inn)
print swing_high swing_high_input
alter @vdrive[dc] = {drive_down}
op
let swing_low = v(amp_outp) - v(amp_outn)
let swing_low_input = v(amp_inp) - v(amp_inn)
print swing_low swing_low_input
.endc
"""


#---- Op-amp offset in both chopper phases ------------------------------------------
# Dynamic gmin stepping is left out: with the extracted op-amp it wanders for
# minutes on some samples, while plain gmin and source stepping find the point.
CHOP = """
.control
SIGNATURE
optran 0 1 1 100n 10u 0
op
let chop_input = v(fb_inp) - v(fb_inn)
print chop_input
alter @vchop[dc] = {vdd}
op
let chop_input_crossed = v(fb_inp) - v(fb_inn)
print chop_input_crossed
.endc
"""


def chopper_offsets(session, vdd):
    """The op-amp's input offset with the choppers straight and crossed, one draw.

    The op-amp of this run is not the array deck's, so the pair of offsets is
    its own sample; the residual is taken from this pair alone.
    """
    figures = session.run("chop", "hold.sp", {"chop": 1}, CHOP.format(vdd=vdd))
    return {"chop_offset": p.figure(figures, "chop_input"),
            "opamp_offset_crossed": p.figure(figures, "chop_input_crossed")}


def swing(session):
    """Largest differential output of the op-amp, the smaller of its two sides.

    The op-amp of the hold deck is not the array deck's, so its mismatch is
    its own; the swing moves by millivolts with it.
    """
    figures = session.run("swing", "hold.sp", {"swing": 1},
                          SWING.format(drive=SWING_DRIVE, drive_down=-SWING_DRIVE))
    return {"opamp_swing": p.opamp_swing(
        p.figure(figures, "swing_high"), p.figure(figures, "swing_high_input"),
        p.figure(figures, "swing_low"), p.figure(figures, "swing_low_input"))}


#---- Parameters -------------------------------------------------------------------
def block_parameters(header, netlist, folder):
    """Every model parameter of one corner and sample, from its own block runs."""
    session = Session(header, netlist, folder)
    vdd = header_param(session.header, "vdd")
    vref = header_param(session.header, "vref")
    temperature = header_temperature(session.header)
    try:
        found = comparator(session, vdd)
        found.update(array(session, vref, vdd))
        found.update(hold(session, found["opamp_gain"]))
        found.update(swing(session))
        found.update(chopper_offsets(session, vdd))
    except (p.ParameterError, WaveformError) as error:
        raise BlockError(str(error)) from None

    linearity = {side: p.linearity(found[f"weights_{side}"]) for side in "pn"}
    result = {
        "vdd": vdd,
        "vref": vref,
        "temperature": temperature,
        "inl_p_lsb": linearity["p"]["inl"][1],
        "inl_p_code": linearity["p"]["inl"][0],
        "inl_n_lsb": linearity["n"]["inl"][1],
        "inl_n_code": linearity["n"]["inl"][0],
        "dnl_p_lsb": linearity["p"]["dnl"][1],
        "dnl_p_code": linearity["p"]["dnl"][0],
        "dnl_n_lsb": linearity["n"]["dnl"][1],
        "dnl_n_code": linearity["n"]["dnl"][0],
    }
    result["inl_lsb"] = p.worse(result["inl_p_lsb"], result["inl_n_lsb"])
    result["dnl_lsb"] = p.worse(result["dnl_p_lsb"], result["dnl_n_lsb"])
    result.update(found)
    result["k"] = p.loop_gain(found["gm_ratio"], found["gain_g"], found["alpha"])
    try:
        result["offset_residual"] = p.offset_residual(found["chop_offset"],
                                                      found["opamp_offset_crossed"],
                                                      found["alpha"], vref)
    except p.ParameterError as error:
        raise BlockError(str(error)) from None
    result["cpu_s"] = session.cpu
    result["run_cpu_s"] = session.runs
    return result


def write_parameters(result, path):
    document = dict(result)
    document["units"] = {
        "weights_p, weights_n": "bit capacitance over the array's total / 1024 (LSB)",
        "ctot_p, ctot_n": "F, dummy included",
        "comparator_offset, preamp_zero, pair2_cancel": "V, pair 1 as topn - topp, pair 2 as "
                                                        "outp - outn",
        "comparator_noise": "V rms at pair 1 (topn - topp)",
        "opamp_offset": "V at the op-amp input, sump - sumn",
        "chop_offset": "V, input offset of the op-amp alone in DC feedback, chop_phase low",
        "opamp_offset_crossed": "V as chop_offset, chop_phase high",
        "offset_residual": "LSB at the converter's input, |chop_offset + "
                           "opamp_offset_crossed| / 2 / alpha",
        "opamp_swing": "V, the smaller of the largest outp - outn to either side",
        "pair2_levels": "V, outp - outn at pair 2",
        "pair2_transfer": "V at pair 1 (topn - topp) that each pair-2 level is worth at the "
                          "trip level, zero at zero",
        "opamp_noise": "V rms referred to the differential input through G",
        "opamp_flicker": "V^2, the 1/f density times frequency, referred as opamp_noise",
        "opamp_white_density": "V^2/Hz, referred as opamp_noise",
        "opamp_flicker_corner": "Hz",
        "c3_p, c3_n, hold_a_p, hold_a_n, hold_b_p, hold_b_n": "F; _p on sump, _n on sumn",
        "g_a, g_b": "H (1 - 1/A) / (C3 (1 + 1/A) - H (1 - 1/A)), mean of the P and N sides",
        "hold_droop_a, hold_droop_b": "change of the charge a transfer moves against an "
                                      "ideal H, copy and 17 cycles of wait",
        "c_a, c_b": "(1 + hold_droop) / (1 - 1/A)",
        "gain_g": "d(outp - outn) / d(residue at the differential input)",
        "alpha": "d(topn - topp) / d(residue at the differential input)",
        "k": "(gm2 / gm1) * G / alpha, signed",
    }
    document["note"] = NOISE_NOTE
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
