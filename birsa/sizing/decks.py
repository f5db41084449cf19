import re
from pathlib import Path

from birsa import netlist, wiring as wiring_file
from birsa.design_error import DesignError
from birsa.sizing.settings import parse_value

# The device of each pair cell whose gates a shift source feeds, and its parameter
SHIFTED = (("N1", "pair", "shift_n"), ("P1", "load", "shift_p"))
DUT = re.compile(r"^(Xdut BL BLB SAE DOUT VDD VSS) sa_cross$", re.M)

# Charge that the SAE source delivers in each read's window. The array's SAE
# driver pays C x VDD on every rising edge and gets none of it back on the
# falling one, so only the current out of the source is integrated.
SAE_CHARGE = """
* CHARGE DRAWN FROM THE SAE SOURCE, LARGER READ
.meas tran sae_charge1 integ par('i(Vsae) < 0 ? -i(Vsae) : 0') from='t1' to='t1+thigh+tedge+2n'
.meas tran sae_charge2 integ par('i(Vsae) < 0 ? -i(Vsae) : 0') from='t2' to='t2+thigh+tedge+2n'
.meas tran sae_pj param='(charge1 < charge2 ? sae_charge1 : sae_charge2)*vdd*1e12'
"""


def cells_text(devices, shifts=False, wiring=None, circuit="sa_cross"):
    """The amplifier and both pairs, with its wiring's capacitors when given.

    With shifts, a source of {shift_n} and {shift_p} sits in series with the
    gates of N1 and P1.
    """
    amplifier = netlist.cell_of(circuit)
    pair_cells = netlist.AMPLIFIERS[amplifier]
    texts = {cell: netlist.spice(cell, devices, "the sizing step", circuit=circuit if cell == amplifier else None)
             for cell in (amplifier, *pair_cells)}
    if shifts:
        for cell, (device, role, parameter) in zip(pair_cells, SHIFTED, strict=True):
            spec = netlist.CELLS[cell]
            drain, gate = next(line[1:3] for line in spec["devices"] if line[0] == device)
            text = texts[cell]
            header = f".subckt {cell} {' '.join(spec['ports'])}\n"
            text, fingers = re.subn(rf"^(X{device}(_\d+)? {drain}) {gate} ", rf"\1 {gate}_SHIFT ", text, flags=re.M)
            if fingers != devices[role].fingers or header not in text:
                raise DesignError(f"the shift could not be placed on the gates of {device}")
            texts[cell] = text.replace(header, header + f"Vshift {gate}_SHIFT {gate} {{{parameter}}}\n")
        texts[amplifier] = ".param shift_n=0 shift_p=0\n" + texts[amplifier]
    text = "".join(texts.values())
    if wiring is not None:
        text = wiring_file.annotate(text, wiring, amplifier)
    return text


def bench_body(bench, settings, tedge=None, cell="sa_cross", **params):
    """A bench of benches/ for an own run of a cell, at the settings' precharge and bitline capacitance.

    tedge and params (such as iread or swing) replace the bench's own .param lines.
    """
    lines = Path("benches", f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:-1] if lines[-1].strip() == ".end" else lines[1:])
    body, found = DUT.subn(rf"\1 {cell}", body)
    if found != 1:
        raise DesignError(f"benches/{bench}.sp does not instantiate sa_cross once as Xdut BL BLB SAE DOUT VDD VSS")
    replacements = [("{vdd/2", f"{{vdd*{settings.precharge:g}")]
    capacitance = f"{settings.bitline_cap * 1e15:g}f"
    if bench == "read":
        replacements += [("Cbl NBL 0 0.3p", f"Cbl NBL 0 {capacitance}"), ("Cblb NBLB 0 0.3p", f"Cblb NBLB 0 {capacitance}")]
    if bench == "ramp":
        params = dict(params, cbl=capacitance)
    if tedge:
        replacements.append((".param tedge=100p", f".param tedge={tedge}"))
    for name, value in params.items():
        found = re.search(rf"^\.param {name}=\S+$", body, re.M)
        if not found:
            raise DesignError(f"benches/{bench}.sp has no .param {name}")
        replacements.append((found.group(0), f".param {name}={value}"))
    for old, new in replacements:
        if old not in body:
            raise DesignError(f"benches/{bench}.sp no longer holds {old!r}")
        body = body.replace(old, new)
    return body


def read_body(settings, tedge=None, cell="sa_cross"):
    """The read bench with the charge drawn from the SAE source of the larger read."""
    body = bench_body("read", settings, tedge, cell)
    if "charge1" not in body or "charge2" not in body:
        raise DesignError("benches/read.sp no longer names the charge of each read as the sizing step expects")
    return body + SAE_CHARGE


def offset_searches(settings, cases, cell="sa_cross"):
    """The offset bench's search, run once for each (tedge, shift_n, shift_p) in one deck.

    Model loading takes most of a run, so the searches of one corner share a deck.
    """
    body = bench_body("offset", settings, cell=cell)
    head, control = body.split(".control\n")
    search, tail = control.split(".endc")
    printed = 'echo "offset_mv = $&offset_mv"'
    if printed not in search:
        raise DesignError("benches/offset.sp no longer prints offset_mv as the sizing step expects")
    blocks = []
    for number, (tedge, shift_n, shift_p) in enumerate(cases, start=1):
        blocks.append(f"alterparam tedge = {parse_value(tedge):g}\nalterparam shift_n = {shift_n:g}\n"
                      f"alterparam shift_p = {shift_p:g}\n"
                      + search.replace(printed, f'echo "offset_mv_{number} = $&offset_mv"'))
    return head + ".control\n" + "".join(blocks) + ".endc" + tail
