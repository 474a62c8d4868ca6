import copy

from cocotb.types import Logic

from model.duty import DutyPlant


def build(params, case):
    params = copy.deepcopy(params)
    if case.get("offset_v") is not None:
        params["offset_v"] = case["offset_v"]
    plant = DutyPlant(params)
    plant.inject(case["i_ps"], case["q_ps"])
    return plant


def value(signal):
    reading = signal.value
    if not reading.is_resolvable:
        raise ValueError(f"{signal._name} is {reading} where a 0 or 1 is needed")
    return int(reading) if isinstance(reading, Logic) else reading.to_unsigned()


class ClosedLoop:
    """Advances the duty plant once a word clock on what tx_logic sends and drives its cmp input."""

    def __init__(self, dut, plant, stuck=None):
        self.dut = dut
        self.plant = plant
        self.stuck = stuck
        self.words = 0
        self.trace = []
        self.watch = None  # a list collects (busy, mod, tap, bias_en) of every word

    async def run(self):
        dut = self.dut
        dut.cmp.value = 0 if self.stuck is None else self.stuck
        pending = None
        while True:
            await dut.sent_strobe.value_change

            # The comparator decides at the word edge that ends a word clock and holds its
            # result through the next one, so each decision is driven one word clock late.
            if pending is not None:
                decision = self.plant.clock(*pending)
                dut.cmp.value = decision if self.stuck is None else self.stuck
                self.words += 1

            codes = unpack(value(dut.codes))
            pending = (value(dut.sent_word), *codes)
            if self.watch is not None:
                self.watch.append((value(dut.busy), *codes[:3]))
            step = [codes[-1], codes[-3], codes[-2]]
            if not self.trace or self.trace[-1][1:] != step:
                self.trace.append([self.words] + step)


def unpack(codes):
    """mod, tap, bias_on, bias, dcci, dccq, thr from the packed codes of tx_logic_tb."""
    fields = []
    for width in (6, 5, 5, 1, 4, 3, 4):
        fields.append(codes & ((1 << width) - 1))
        codes >>= width
    thr, dccq, dcci, bias_en, bias, tap, mod = fields
    return mod, tap, bool(bias_en), bias, dcci, dccq, thr
