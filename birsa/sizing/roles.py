from birsa.design import Device
from birsa.design_error import DesignError
from birsa.sizing import rows

# CANDIDATE SIZES OF EACH ROLE, W OF ONE FINGER AND L IN UM ON THE 0.005 UM
# GRID; A ROLE KEEPS THE FINGER COUNT OF THE START FILE
FOOT_WIDTHS = (0.42, 0.7, 1.0, 1.5, 2.0, 3.0)
FOOT_LENGTHS = (0.5, 0.7, 1.0, 1.5, 2.0)
SIZES = {
    "foot": [(width, length) for width in FOOT_WIDTHS for length in FOOT_LENGTHS],
    "head": [(width, 0.5) for width in (0.42, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0)],
    "tail": [(width, length) for width in (0.42, 0.7, 1.0, 1.5, 2.0, 3.0) for length in (0.5, 1.0, 1.5, 2.0, 3.0, 4.0)],
    "enable_n": [(width, 0.5) for width in (0.42, 0.7, 1.0, 1.4, 2.0)],
    "enable_p": [(width, 0.5) for width in (0.42, 0.7, 1.0, 1.4, 2.0, 2.8)],
    "gate_n": [(width, 0.5) for width in (0.42, 0.5, 0.7, 1.0, 1.4)],
    "gate_p": [(width, 0.5) for width in (0.42, 0.5, 0.7, 1.0, 1.4)],
    "nand_n": [(width, length) for width in (0.42, 0.5, 0.7, 1.0) for length in (0.5,)] + [(0.42, 1.0)],
    "nand_p": [(width, length) for width in (0.42, 0.5, 0.7, 1.0) for length in (0.5,)] + [(0.42, 1.0)],
    "nor_n": [(width, length) for width in (0.42, 0.5, 0.7, 1.0) for length in (0.5,)] + [(0.42, 1.0)],
    "nor_p": [(width, 0.5) for width in (0.7, 1.0, 1.4, 2.0, 2.8)],
    "latch_n": [(width, 0.5) for width in (0.42, 0.7, 1.0, 1.4, 2.0)],
    "reset_p": [(width, 0.5) for width in (0.42, 0.7, 1.0, 1.4)],
    "output_n": [(width, 0.5) for width in (0.42, 0.5, 0.7, 1.0, 1.4)],
    "output_p": [(width, 0.5) for width in (0.42, 0.7, 1.0, 1.4, 2.0)],
}
ORDER = ("foot", "tail", "head", "enable_n", "enable_p", "gate_n", "gate_p", "latch_n", "reset_p", "nand_n", "nand_p",
         "nor_n", "nor_p", "output_n", "output_p")
PASSES = 4


def candidates(role, present):
    if role not in SIZES:
        raise DesignError(f"the sizing step has no candidate sizes for role {role}")
    found = [Device(present.model, width, length, present.fingers) for width, length in SIZES[role]]
    return found if present in found else found + [present]


class Sweeper:
    """Sweeps of one role at a time, each design evaluated once."""

    def __init__(self, settings, found, tag, wiring=None, circuit="sa_cross"):
        self.settings, self.found, self.tag = settings, found, tag
        self.wiring, self.circuit = wiring, circuit
        self.known = {}
        self.runs = 0

    def key(self, devices):
        return tuple(sorted(devices.items()))

    def evaluate(self, designs):
        new = [devices for devices in designs if self.key(devices) not in self.known]
        new = list({self.key(devices): devices for devices in new}.values())
        if new:
            names = [f"design{self.runs + number + 1}" for number in range(len(new))]
            self.runs += len(new)
            for devices, evaluation in zip(new, rows.evaluate(list(zip(names, new)), self.settings, self.found,
                                                              self.tag, self.wiring, self.circuit), strict=True):
                self.known[self.key(devices)] = evaluation
        return [self.known[self.key(devices)] for devices in designs]

    def sweep(self, role, devices):
        trials = [dict(devices, **{role: size}) for size in candidates(role, devices[role])]
        evaluations = self.evaluate(trials)
        chosen, gave_way = rows.choose(evaluations, self.found, roles=[role], present=devices)
        return chosen, gave_way, evaluations


def size_roles(sweeper, devices, roles, log, say=None):
    """Each role in turn at the size of least energy that meets the rows, until a pass changes none."""
    order = [role for role in ORDER if role in roles]
    unknown = sorted(set(roles) - set(order))
    if unknown:
        raise DesignError(f"the sizing step can't size role {', '.join(unknown)}")
    sweeps = {}
    for number in range(1, PASSES + 1):
        changed = False
        for role in order:
            if role not in devices:
                raise DesignError(f"the design has no role {role} to size")
            chosen, gave_way, evaluations = sweeper.sweep(role, devices)
            sweeps[role] = evaluations
            log.append({"pass": number, "role": role, "from": devices[role], "to": chosen.devices[role],
                        "gave_way": gave_way, "energy_pj": chosen.objective()})
            if say:
                size = chosen.devices[role]
                say(f"roles, round {number}, {role}: {len(evaluations)} sizes tried, {size.finger_width:g} / "
                    f"{size.length:g} um kept, {chosen.objective():.3f} pJ with the SAE charge"
                    + (f", gave way: {', '.join(gave_way)}" if gave_way else ""))
            if chosen.devices[role] != devices[role]:
                changed = True
                devices = chosen.devices
        if not changed:
            break
    return devices, sweeps
