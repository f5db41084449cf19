import argparse
import re
from dataclasses import dataclass
from decimal import Decimal

from birsa.design_error import DesignError

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}   # powers of ten
PREFIXES = {12: "T", 9: "G", 6: "M", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
EXPONENT = r"[eE][-+]?\d{1,3}"
SPICE = re.compile(rf"({NUMBER})({EXPONENT})?(meg|[tgkmunpf])?([a-z]*)", re.I)
PLAIN = re.compile(NUMBER)
NEGATIVE = re.compile(r"-[\d.]")


@dataclass(frozen=True)
class Quantity:
    noun: str
    unit: str                  # empty for a plain number
    low: str                   # inclusive bounds, as SPICE text
    high: str
    scaled: bool               # a bare number such as 0.3 is refused
    examples: tuple

    def bounds(self):
        return _exact(self.low), _exact(self.high)

    def range(self):
        low, high = self.bounds()
        return f"{engineering(low, self.unit)} to {engineering(high, self.unit)}"

    def forms(self):
        if len(self.examples) == 1:
            return self.examples[0]
        return ", ".join(self.examples[:-1]) + " or " + self.examples[-1]

    def advice(self):
        if self.scaled:
            return f"give the {self.noun} with its scale, such as {self.forms()} ({self.range()})"
        return f"give the {self.noun} as a number such as {self.forms()} ({self.range()})"


QUANTITIES = {
    "bitline_cap": Quantity("bitline capacitance", "F", "10f", "10p", True, ("0.3p", "0.3pF", "300f")),
    "read_current": Quantity("read current", "A", "1u", "1m", True, ("50u", "50uA", "0.05m")),
    "tedge": Quantity("SAE edge time", "s", "10p", "2n", True, ("100p", "100ps", "0.5n")),
    "precharge": Quantity("precharge", "", "0.3", "0.7", False, ("0.5",)),
    "yield_sigma": Quantity("yield sigma", "", "1", "7", False, ("3",)),
}


# READING

def _exact(text):
    """The exact value of SPICE text that is known to be valid."""
    return _value(SPICE.fullmatch(text))


def _value(match):
    digits, exponent, scale, _ = match.groups()
    return Decimal(digits + (exponent or "")).scaleb(SCALES[scale.lower()] if scale else 0)


def _shown(text):
    stripped = text.strip()
    return stripped if stripped and not re.search(r"\s", stripped) else repr(text)


def _read(kind, text):
    """The exact value and the canonical text, or a DesignError."""
    try:
        quantity = QUANTITIES[kind]
    except KeyError:
        raise DesignError(f"there is no quantity {kind!r}, only {', '.join(QUANTITIES)}") from None
    text = str(text)
    stripped = text.strip()
    shown = _shown(text)

    # Plain numbers
    if not quantity.scaled:
        if not PLAIN.fullmatch(stripped):
            raise DesignError(f"{shown} is not a plain number: {quantity.advice()}")
        value = Decimal(stripped)
        low, high = quantity.bounds()
        if not low <= value <= high:
            raise DesignError(f"{shown} is outside the {quantity.noun} range: {quantity.advice()}")
        return value, stripped

    # SPICE numbers
    match = SPICE.fullmatch(stripped)
    if not match:
        raise DesignError(f"{shown} is not a SPICE number: {quantity.advice()}")
    digits, exponent, scale, unit = match.groups()
    units = {other.unit.lower() for other in QUANTITIES.values() if other.unit}
    if unit and unit.lower() != quantity.unit.lower():
        if unit.lower() in units:
            raise DesignError(f"{shown} has the unit {unit}, not {quantity.unit}: {quantity.advice()}")
        raise DesignError(f"{shown} is not a SPICE number: {quantity.advice()}")
    if not exponent and not scale:
        raise DesignError(f"{shown} has no scale: {quantity.advice()}")
    value = _value(match)
    low, high = quantity.bounds()
    if not low <= value <= high:
        femto = " (ngspice reads F as femto)" if scale == "F" and not unit else ""
        raise DesignError(f"{shown} is {engineering(value, quantity.unit)}{femto}, "
                          f"outside the {quantity.noun} range: {quantity.advice()}")
    return value, digits + (exponent or "") + (scale.lower() if scale else "")


def parse(kind, text):
    """The value of an option in SI units, read as ngspice reads it."""
    return float(_read(kind, text)[0])


def canonical(kind, text):
    """The option as SPICE text without its unit letters, such as 0.3p for 0.3pF."""
    return _read(kind, text)[1]


# WRITING

def engineering(value, unit):
    """A value such as 10 fF, or a plain number when there is no unit."""
    if unit and value:
        power = min(max(3 * (value.adjusted() // 3), -15), 12)
        return f"{_digits(value.scaleb(-power))} {PREFIXES[power]}{unit}"
    return f"{_digits(value)} {unit}" if unit else _digits(value)


def _digits(value):
    value = value.normalize()
    return format(value, "f") if -6 <= value.adjusted() < 6 else format(value, "e")


def option(kind):
    return "--" + kind.replace("_", "-")


def ranges_text():
    """One line per option with its range and accepted forms."""
    return "\n".join(f"{option(kind)}: {quantity.range()}, such as {quantity.forms()}"
                     for kind, quantity in QUANTITIES.items())


# COMMAND LINE

def argument(kind):
    """A type= function for argparse that returns the canonical text."""
    def convert(text):
        try:
            return canonical(kind, text)
        except DesignError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    convert.__name__ = kind
    return convert


def join_negative(argv, options):
    """The arguments with a negative value joined to its option, as in --bitline-cap=-0.3p.

    argparse takes -0.3p for an option and says that --bitline-cap expects
    one argument, so the value is joined here and refused later for its range.
    """
    joined, index = [], 0
    argv = list(argv)
    while index < len(argv):
        word = argv[index]
        if word == "--":
            return joined + argv[index:]
        if word in options and index + 1 < len(argv) and NEGATIVE.match(argv[index + 1]):
            joined.append(f"{word}={argv[index + 1]}")
            index += 2
        else:
            joined.append(word)
            index += 1
    return joined
