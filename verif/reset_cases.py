import random

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import LogicArray

from verif import sim

INPUTS = {"LCLK": 1, "FDIVL": 1, "Q": 14, "REG_ADDR": 4, "REG_WDATA": 16, "REG_WE": 1}
OUTPUTS = ["BAND", "ICP", "FRC", "FSEL", "EN_BIAS", "EN_VCO", "EN_CP", "GATE", "CLR",
           "LOCK", "ERR", "REG_RDATA"]


def unknown(width):
    return LogicArray("X" * width)


def scrambled(generator, width):
    return LogicArray("".join(generator.choice("01XZ") for _ in range(width)))


def defined(generator, width):
    return LogicArray("".join(generator.choice("01") for _ in range(width)))


def unknown_bits(dut):
    found = []
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        width = len(value)
        for position, level in enumerate(value):
            if level not in "01":
                found.append(f"{name}[{width - 1 - position}]" if width > 1 else name)
    return found


@cocotb.test()
async def reset_from_unknown(dut):
    settings = sim.settings()
    found = set()
    trials = []

    for trial in range(settings["trials"]):
        generator = random.Random(settings["seed"] + trial)
        clock_held = trial == 0

        # everything unknown
        dut.RST_N.value = unknown(1)
        for name, width in INPUTS.items():
            getattr(dut, name).value = unknown(width)
        await Timer(20, unit="ns")

        # random and unknown levels, reset included
        for _ in range(settings["scramble_steps"]):
            dut.RST_N.value = scrambled(generator, 1)
            for name, width in INPUTS.items():
                getattr(dut, name).value = scrambled(generator, width)
            await Timer(generator.choice([1, 3, 5]), unit="ns")

        # reset asserted, inputs still scrambled and the clock stopped in the first trial
        dut.RST_N.value = 0
        for _ in range(settings["reset_steps"]):
            for name, width in INPUTS.items():
                if name == "LCLK" and clock_held:
                    dut.LCLK.value = unknown(1)
                else:
                    getattr(dut, name).value = scrambled(generator, width)
            await Timer(5, unit="ns")
        await ReadOnly()
        during = unknown_bits(dut)
        await Timer(1, unit="ns")

        # release with running clocks and random defined inputs
        dut.LCLK.value = 0
        dut.FDIVL.value = 0
        for name in ("Q", "REG_ADDR", "REG_WDATA"):
            getattr(dut, name).value = defined(generator, INPUTS[name])
        dut.REG_WE.value = 0
        await Timer(5, unit="ns")
        dut.RST_N.value = 1

        after = set()
        for cycle in range(settings["cycles"]):
            for half in range(2):
                dut.LCLK.value = 1 - half
                dut.FDIVL.value = 1
                await Timer(2.5, unit="ns")
                dut.FDIVL.value = 0
                await Timer(2.5, unit="ns")
            await ReadOnly()
            after.update(unknown_bits(dut))
            await Timer(1, unit="ps")
            dut.Q.value = defined(generator, 14)
            dut.REG_ADDR.value = defined(generator, 4)
            dut.REG_WDATA.value = defined(generator, 16)
            dut.REG_WE.value = int(settings["writes"] and generator.random() < 0.05)

        found.update(during)
        found.update(after)
        trials.append(dict(trial=trial, clock_held=clock_held, during_reset=during,
                           after_reset=sorted(after)))
        dut._log.info("trial %d: unknown during reset %s, after %s", trial, during, sorted(after))

    sim.write_results(dict(unknown=sorted(found), trials=trials))
