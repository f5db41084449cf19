from birsa import wiring
from birsa.design_error import DesignError

FEMTO = wiring.FEMTO
RELATIVE = 0.2          # of the committed value
FLOOR_FF = 1.0          # the least deviation that is allowed
LOPSIDED_FF = 0.05      # coupling of a net to Q against its mirror's to QB
TOTALS_FF = 0.1         # total of Q against total of QB
EPSILON_FF = 1e-6       # so that a value just at a limit passes
LATCH = ("Q", "QB")

# Each net of the Q side and its image on the QB side; every other net is its own mirror
SIDES = {"BL": "BLB", "X": "XB", "XM": "XBM", "XN": "XBN", "YM": "YBM", "DOUT": "DOUTB"}
MIRROR = {**SIDES, **{image: net for net, image in SIDES.items()}}


def mirror(net):
    return MIRROR.get(net, net)


def check(cell, netlist_path, wiring_path):
    failures = []
    fresh = committed = None
    try:
        fresh = in_femto(wiring.extracted(netlist_path, cell))
    except DesignError as error:
        failures.append(str(error))
    try:
        committed = wiring.load(wiring_path, cell)
    except DesignError as error:
        failures.append(str(error))
    if committed and committed.kind != "extracted":
        failures.append(f"wiring file {wiring_path} is an {committed.kind}, not an extraction, so there is "
                        f"nothing to hold the fresh extraction to")
        committed = None

    lines = [f"Wiring of {cell}: fresh extraction {netlist_path} against {wiring_path}"]
    if fresh is not None and committed is not None:
        found, text = compare(fresh, in_femto(committed.capacitance))
        failures += found
        lines += text
    if fresh is not None:
        found, text = latch(fresh)
        failures += found
        lines += text

    if failures:
        report = [""] + lines if len(lines) > 1 else []
        raise DesignError("\n".join([f"the wiring check of {cell} fails:"] + [f"- {item}" for item in failures]
                                    + report))
    return "\n".join(lines)


def in_femto(capacitance):
    """In fF, rounded far below any limit, so that equal values compare equal."""
    return {pair: round(value / FEMTO, 9) for pair, value in capacitance.items()}


def nets_of(capacitance):
    return {net for pair in capacitance for net in pair}


def total(capacitance, net):
    return sum(value for pair, value in capacitance.items() if net in pair)


# FRESH AGAINST COMMITTED
def limit(committed):
    return max(RELATIVE * committed, FLOOR_FF)


def compare(fresh, committed):
    """Failures and report lines of the fresh extraction against the committed file, both in fF."""
    failures = []
    fresh_nets, committed_nets = nets_of(fresh), nets_of(committed)
    only_fresh = sorted(fresh_nets - committed_nets)
    only_committed = sorted(committed_nets - fresh_nets)
    if only_fresh:
        failures.append(f"in the fresh extraction and not in the wiring file: {', '.join(only_fresh)}")
    if only_committed:
        failures.append(f"in the wiring file and not in the fresh extraction: {', '.join(only_committed)}")

    both = fresh_nets & committed_nets
    pairs = sorted(pair for pair in set(fresh) | set(committed) if set(pair) <= both)
    table = [(pair, fresh.get(pair, 0.0), committed.get(pair, 0.0)) for pair in pairs]
    for pair, new, old in table:
        if abs(new - old) > limit(old) + EPSILON_FF:
            failures.append(f"{' '.join(pair)}: {new:.4f} fF fresh against {old:.4f} fF committed, "
                            f"{new - old:+.4f} fF, more than the {limit(old):.4f} fF allowed")

    lines = [f"{len(table)} net pairs compared (limit {RELATIVE:.0%} of the committed value or "
             f"{FLOOR_FF:g} fF, whichever is larger)"]
    relative = [line for line in table if line[2] > 0]
    pair, new, old = max(relative, key=lambda line: (abs(line[1] - line[2]) / line[2], line[0]),
                         default=(None, 0.0, 0.0))
    if new == old:
        lines.append("Largest relative deviation: none, every pair of both is as committed")
    else:
        lines.append(f"Largest relative deviation: {(new - old) / old:+.1%} on {' '.join(pair)}, "
                     f"{new:.4f} fF fresh against {old:.4f} fF committed")
    one_sided = [line for line in table if line[2] == 0]
    if one_sided:
        pair, new, _ = max(one_sided, key=lambda line: (line[1], line[0]))
        lines.append(f"{len(one_sided)} pairs absent or at 0 fF in the wiring file, the largest {' '.join(pair)} at {new:.4f} fF")
    return failures, lines


# BALANCE OF THE LATCH
def latch(fresh):
    """Failures and report lines of the balance of Q and QB in the fresh extraction, in fF."""
    nets = nets_of(fresh)
    missing = [net for net in LATCH if net not in nets]
    if missing:
        return [f"the fresh extraction has no net {net}" for net in missing], []

    failures = []
    q, qb = LATCH
    table = []
    for net in sorted((nets | {mirror(net) for net in nets}) - set(LATCH)):
        to_q = fresh.get(wiring.pair(net, q), 0.0)
        to_qb = fresh.get(wiring.pair(mirror(net), qb), 0.0)
        table.append((net, to_q, to_qb))
        if abs(to_q - to_qb) > LOPSIDED_FF + EPSILON_FF:
            failures.append(f"the latch is lopsided at {net}: {net} to {q} {to_q:.4f} fF, "
                            f"{mirror(net)} to {qb} {to_qb:.4f} fF, {to_q - to_qb:+.4f} fF apart "
                            f"(limit {LOPSIDED_FF:g} fF)")

    lines = []
    net, to_q, to_qb = max(table, key=lambda line: (abs(line[1] - line[2]), line[0]), default=(None, 0.0, 0.0))
    if to_q == to_qb:
        lines.append(f"Worst lopsided net: none, every net couples to {q} as its mirror to {qb}")
    else:
        lines.append(f"Worst lopsided net: {net}, {net} to {q} {to_q:.4f} fF against {mirror(net)} to {qb} "
                     f"{to_qb:.4f} fF, {to_q - to_qb:+.4f} fF (limit {LOPSIDED_FF:g} fF)")

    total_q, total_qb = total(fresh, q), total(fresh, qb)
    if abs(total_q - total_qb) > TOTALS_FF + EPSILON_FF:
        failures.append(f"the totals of {q} and {qb} differ by {total_q - total_qb:+.4f} fF: {total_q:.4f} fF "
                        f"against {total_qb:.4f} fF (limit {TOTALS_FF:g} fF)")
    lines.append(f"Totals: {q} {total_q:.4f} fF, {qb} {total_qb:.4f} fF, {total_q - total_qb:+.4f} fF apart "
                 f"(limit {TOTALS_FF:g} fF)")
    return failures, lines
