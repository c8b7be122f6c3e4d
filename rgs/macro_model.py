"""Word-level model of the macro for the controller's bench, with its timing and write decisions from rgs.model."""

import json
import random
from dataclasses import asdict, dataclass, field

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
KINDS = ("stuck_at", "coupling", "decoder", "assist_only", "retention")


@dataclass(frozen=True)
class CornerFigures:
    """What the word model needs of a corner: the read access and every write decision that it can meet.

    writes[kind][n - 1] tells whether a flipping cell writes when n cells of its word flip, for the four kinds
    good_field, good_tm, weak_field and weak_tm, the weak cell being shifted by assist_shift_mv.
    """
    corner: str
    read_access_ns: float
    assist_shift_mv: float
    writes: dict

    def write_succeeds(self, flipping_bits, weak, test_mode):
        kind = ("weak" if weak else "good") + ("_tm" if test_mode else "_field")
        return self.writes[kind][flipping_bits - 1]

    def to_json(self):
        return asdict(self)

    @classmethod
    def from_json(cls, data):
        figures = cls(**data)
        for kind in ("good_field", "good_tm", "weak_field", "weak_tm"):
            if len(figures.writes[kind]) != BITS:
                raise ValueError(f"{figures.corner}: {kind} holds {len(figures.writes[kind])} decisions")
        return figures


def corner_figures(model, p, corner):
    """Ask the model at parameters p for the read access and for every write decision of a word."""
    shift = float(model.assist_only_shift_mv(p))
    table = {}
    for weak, cell_shift in ((False, 0.0), (True, shift)):
        for test_mode in (False, True):
            kind = ("weak" if weak else "good") + ("_tm" if test_mode else "_field")
            table[kind] = [bool(model.writes(p, count, cell_shift, test_mode)) for count in range(1, BITS + 1)]
    return CornerFigures(corner, float(model.read_access_ns(p)), shift, table)


def save_figures(path, figures):
    path.write_text(json.dumps([item.to_json() for item in figures], indent=1) + "\n")


def load_figures(path):
    return [CornerFigures.from_json(item) for item in json.loads(path.read_text())]


@dataclass(frozen=True)
class Defect:
    """One modelled fault of the array.

    stuck_at: bit of word held at value. coupling: a write that changes word flips bit of word + 1. decoder:
    address word + 1 reaches word as well, so the word behind it is never reached. assist_only: bit of word is
    the weak cell, which writes only as the write decisions for the weak cell allow. retention: bit of word
    loses a stored 0 once more than value clock cycles have passed since the word was last written.
    """
    kind: str
    word: int
    bit: int = 0
    value: int = 0

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown defect {self.kind}")
        if not 0 <= self.word < WORDS - (self.kind in ("coupling", "decoder")) or not 0 <= self.bit < BITS:
            raise ValueError(f"defect {self.kind} at word {self.word}, bit {self.bit} is outside the array")


@dataclass
class MacroModel:
    """Sixteen words behind the macro's input registers.

    clock() stands for a rising edge of CLK with the latched TM: it takes TA, TD and TWE under TM, else A, D and
    WE, and returns the word that a read puts on Q one read access later, or None for a write.
    """
    figures: CornerFigures
    defect: Defect | None = None
    seed: int = 1
    words: list = field(init=False)
    operations: list = field(init=False, default_factory=list)
    cycle: int = field(init=False, default=0)
    written: list = field(init=False)

    def __post_init__(self):
        state = random.Random(self.seed)
        self.words = [state.getrandbits(BITS) for _ in range(WORDS)]
        self.written = [0] * WORDS
        self._hold_stuck()

    def _hold_stuck(self):
        if self.defect and self.defect.kind == "stuck_at":
            mask = 1 << self.defect.bit
            word = self.defect.word
            self.words[word] = self.words[word] | mask if self.defect.value else self.words[word] & ~mask

    def word_of(self, address):
        if self.defect and self.defect.kind == "decoder" and address == self.defect.word + 1:
            return self.defect.word
        return address

    def write(self, address, data, test_mode):
        index = self.word_of(address)
        old = self.words[index]
        flips = (old ^ data) & MASK
        count = bin(flips).count("1")
        new = old
        for bit in range(BITS):
            if not flips >> bit & 1:
                continue
            weak = bool(self.defect and self.defect.kind == "assist_only" and self.defect.word == index
                        and self.defect.bit == bit)
            if self.figures.write_succeeds(count, weak, test_mode):
                new ^= 1 << bit
        self.words[index] = new
        self.written[index] = self.cycle
        self._hold_stuck()

        if self.defect and self.defect.kind == "coupling" and index == self.defect.word and self.words[index] != old:
            self.words[index + 1] ^= 1 << self.defect.bit

    def read(self, address):
        index = self.word_of(address)
        defect = self.defect
        if defect and defect.kind == "retention" and index == defect.word and \
                self.cycle - self.written[index] > defect.value:
            self.words[index] |= 1 << defect.bit
        return self.words[index]

    def clock(self, test_mode, address, data, write):
        self.cycle += 1
        if test_mode:
            self.operations.append((address, write, data & 1 if write else None))
            data = MASK if data & 1 else 0
        if write:
            self.write(address, data, test_mode)
            return None
        return self.read(address)


def march_c_minus():
    """The controller's operations after its idle read, as (address, write, data), data None for a read."""
    elements = [(True, ((True, 0),)), (True, ((False, 0), (True, 1))), (True, ((False, 1), (True, 0))),
                (False, ((False, 0), (True, 1))), (False, ((False, 1), (True, 0))), (True, ((False, 0),))]
    operations = []
    for ascending, steps in elements:
        for address in range(WORDS) if ascending else reversed(range(WORDS)):
            operations += [(address, write, bit if write else None) for write, bit in steps]
    return operations


CASES = {
    "good": None,
    "stuck_at_0": Defect("stuck_at", word=9, bit=12, value=0),
    "stuck_at_1": Defect("stuck_at", word=4, bit=3, value=1),
    "coupling": Defect("coupling", word=6, bit=10),
    "decoder": Defect("decoder", word=10),
    "assist_only": Defect("assist_only", word=13, bit=5),
    # word 15 goes 46 cycles unwritten before the last read of M5 and at most 31 before any other read, so only
    # that read sees this one
    "retention": Defect("retention", word=15, bit=7, value=40),
}
