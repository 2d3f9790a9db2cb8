"""Register case: every register written and read, with ideal clocks and an ideal fcount."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from verif.measure import pump_code

(CONTROL, MANUAL_BAND, MANUAL_ICP, BAND, ICP, SEARCH_COUNT, COUNT_LOW, COUNT_HIGH, STATUS,
 SLIP_COUNT) = range(10)

RESET_VALUES = {CONTROL: 0x0007, MANUAL_BAND: 0x0040, MANUAL_ICP: 0x0023, BAND: 0x0040,
                ICP: 0x0023, SEARCH_COUNT: 0, COUNT_LOW: 0, COUNT_HIGH: 0, SLIP_COUNT: 0}
WRITABLE = {CONTROL: 0x000F, MANUAL_BAND: 0x007F, MANUAL_ICP: 0x003F}
READ_ONLY = (BAND, ICP, SEARCH_COUNT, COUNT_LOW, COUNT_HIGH)
GAIN_COUNTS = 58
LOSS = 0x0004
GAIN_FAULT = 0x0008
SATURATED = 0x0100


class Bus:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        await FallingEdge(self.dut.LCLK)
        self.dut.REG_ADDR.value = address
        self.dut.REG_WDATA.value = data
        self.dut.REG_WE.value = 1
        await FallingEdge(self.dut.LCLK)
        self.dut.REG_WE.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.LCLK)
        self.dut.REG_ADDR.value = address
        await RisingEdge(self.dut.LCLK)
        await ReadOnly()
        return int(self.dut.REG_RDATA.value)


async def divided_clock(dut, running):
    """FDIVL at twice LCLK, falling edges half a reference period from LCLK edges."""
    await RisingEdge(dut.LCLK)
    await Timer(1250, unit="ps")
    while True:
        if running["skip"]:
            running["skip"] -= 1
        elif running["on"]:
            dut.FDIVL.value = 1
        await Timer(2500, unit="ps")
        dut.FDIVL.value = 0
        await Timer(2500, unit="ps")


async def ideal_fcount(dut, log, gain):
    """Counts of exactly 8W at mid-rail, and gain["counts"] more at the upper tap than the lower.

    The gain count is taken in two halves, so the upper tap's extra counts are
    split between them, the odd one in the second.
    """
    cycles = 0
    halves = 0
    while True:
        await RisingEdge(dut.LCLK)
        await ReadOnly()
        gate, clear, fsel = int(dut.GATE.value), int(dut.CLR.value), int(dut.FSEL.value)
        await FallingEdge(dut.LCLK)
        if clear:
            dut.Q.value = 0
        if fsel != 2:
            halves = 0
        if gate:
            cycles += 1
        elif cycles:
            extra = 0
            if fsel == 2:
                extra = gain["counts"] // 2 if halves % 2 == 0 else gain["counts"] - gain["counts"] // 2
                halves += 1
            value = 8 * cycles + extra
            log.append((cycles, fsel, value))
            dut.Q.value = value
            cycles = 0


async def wait_for(dut, port, level, cycles):
    for _ in range(cycles):
        await RisingEdge(dut.LCLK)
        await ReadOnly()
        if int(getattr(dut, port).value) == level:
            return True
    return False


async def register_case(dut):
    failures = []

    def expect(what, got, wanted):
        if got != wanted:
            failures.append(f"{what}: read 0x{got:04x}, expected 0x{wanted:04x}")

    dut.RST_N.value = 0
    dut.REG_WE.value = 0
    dut.REG_ADDR.value = 0
    dut.REG_WDATA.value = 0
    dut.Q.value = 0
    dut.FDIVL.value = 0
    clock = Clock(dut.LCLK, 10, unit="ns")
    clock.start()
    running = {"on": True, "skip": 0}
    counts = []
    gain = {"counts": GAIN_COUNTS}
    tasks = [cocotb.start_soon(divided_clock(dut, running)),
             cocotb.start_soon(ideal_fcount(dut, counts, gain))]
    bus = Bus(dut)
    for _ in range(4):
        await RisingEdge(dut.LCLK)
    # hold the sequencer idle while the reset values are read
    await FallingEdge(dut.LCLK)
    dut.RST_N.value = 1
    for _ in range(3):
        await RisingEdge(dut.LCLK)
    await bus.write(CONTROL, 0)

    # reset values
    for address, value in RESET_VALUES.items():
        wanted = 0 if address == CONTROL else value
        expect(f"reset value of register {address}", await bus.read(address), wanted)
    expect("status after reset", await bus.read(STATUS) & 0x010F, 0)
    for address in range(10, 16):
        expect(f"unused address {address}", await bus.read(address), 0)

    # read and write, two patterns
    for pattern in (0xFFFF, 0x5555, 0xAAAA):
        for address, mask in WRITABLE.items():
            if address == CONTROL:
                continue
            await bus.write(address, pattern)
            expect(f"register {address} after writing 0x{pattern:04x}", await bus.read(address),
                   pattern & mask)
    before = {address: await bus.read(address) for address in READ_ONLY}
    for address in READ_ONLY:
        await bus.write(address, 0xFFFF ^ before[address])
        expect(f"read-only register {address}", await bus.read(address), before[address])
    status = await bus.read(STATUS)
    await bus.write(STATUS, 0xFFFF ^ LOSS)
    expect("status after writing its read-only bits", await bus.read(STATUS), status)

    # manual mode from the disabled state drives the codes at once and releases the pump
    # once it has had its start time
    await bus.write(MANUAL_BAND, 0x55)
    await bus.write(MANUAL_ICP, 0x2A)
    await bus.write(CONTROL, 0x000F)
    expect("control in manual mode", await bus.read(CONTROL), 0x000F)
    await RisingEdge(dut.LCLK)
    await ReadOnly()
    expect("BAND port in manual mode", int(dut.BAND.value), 0x55)
    expect("ICP port in manual mode", int(dut.ICP.value), 0x2A)
    expect("FRC port as manual mode starts", int(dut.FRC.value), 1)
    if not await wait_for(dut, "FRC", 0, 600):
        failures.append("FRC stayed high in manual mode")
    expect("FRC port in manual mode", int(dut.FRC.value), 0)
    expect("band register in manual mode", await bus.read(BAND), 0x55)
    expect("pump register in manual mode", await bus.read(ICP), 0x2A)
    if not await wait_for(dut, "LOCK", 1, 400):
        failures.append("LOCK did not rise in manual mode with exact FDIVL")
    expect("status lock bit", await bus.read(STATUS) & 0x1, 0x1)

    # one missing FDIVL edge is a slip, counted with LOCK held, and a write clears the count
    running["skip"] = 1
    if await wait_for(dut, "LOCK", 0, 60):
        failures.append("LOCK fell on a single slip")
    expect("slip count after one slip", await bus.read(SLIP_COUNT), 1)
    expect("loss bit after one slip", await bus.read(STATUS) & 0x4, 0)
    await bus.write(SLIP_COUNT, 0x5A5A)
    expect("slip count after a write", await bus.read(SLIP_COUNT), 0)

    # loss of lock is sticky until a one is written back
    running["on"] = False
    if not await wait_for(dut, "LOCK", 0, 20):
        failures.append("LOCK stayed high with FDIVL stopped")
    running["on"] = True
    expect("sticky loss bit", await bus.read(STATUS) & 0x4, 0x4)
    await bus.write(STATUS, 0x0004)
    expect("loss bit after clearing", await bus.read(STATUS) & 0x4, 0)

    # enables off, then a full calibration against the ideal fcount
    await bus.write(CONTROL, 0)
    await RisingEdge(dut.LCLK)
    await ReadOnly()
    for port in ("EN_BIAS", "EN_VCO", "EN_CP"):
        expect(f"{port} with its enable cleared", int(getattr(dut, port).value), 0)
    expect("FRC while idle", int(dut.FRC.value), 1)
    await bus.write(CONTROL, 0x0007)
    if not await wait_for(dut, "FRC", 0, 6000):
        failures.append("the pump was never released")
    wanted_icp = pump_code(GAIN_COUNTS, int(dut.K.value))
    expect("band chosen with every count at its target", await bus.read(BAND), 0)
    expect("search count", await bus.read(SEARCH_COUNT), 2048)
    expect("count at 3VDD/8", await bus.read(COUNT_LOW), 6144)
    expect("count at 5VDD/8", await bus.read(COUNT_HIGH), 6144 + GAIN_COUNTS)
    expect("trimmed pump code", await bus.read(ICP), wanted_icp)
    expect("ICP port", int(dut.ICP.value), wanted_icp)
    if not await wait_for(dut, "LOCK", 1, 400):
        failures.append("LOCK did not rise after calibration")
    status = await bus.read(STATUS)
    expect("status after calibration", status & 0x010F, 0x1)
    expect("state after calibration", (status >> 4) & 0xF, 6)

    # restart reads back as zero and starts a new search, here with N5 equal to N3
    gain["counts"] = 0
    await bus.write(CONTROL, 0x0017)
    expect("control after restart", await bus.read(CONTROL), 0x0007)
    await RisingEdge(dut.LCLK)
    await ReadOnly()
    expect("FRC after restart", int(dut.FRC.value), 1)
    expect("LOCK after restart", int(dut.LOCK.value), 0)

    # saturation bit, set by a trim that ends at 1 or 63 and cleared as each calibration starts
    constant = int(dut.K.value)

    async def trimmed(counts):
        if not await wait_for(dut, "FRC", 0, 6000):
            failures.append(f"the pump was never released at {counts} counts")
        wanted = pump_code(counts, constant)
        expect(f"pump code at {counts} counts", await bus.read(ICP), wanted)
        expect(f"status at {counts} counts", await bus.read(STATUS) & (SATURATED | GAIN_FAULT),
               (SATURATED if wanted in (1, 63) else 0) | (GAIN_FAULT if counts <= 0 else 0))

    await trimmed(0)
    await bus.write(CONTROL, 0x000F)
    expect("saturation bit in manual mode", await bus.read(STATUS) & SATURATED, SATURATED)

    # the lowest difference that trims to 1, and the two either side of the top code
    gain["counts"] = 2201
    await bus.write(CONTROL, 0x0007)
    expect("saturation bit after leaving manual mode", await bus.read(STATUS) & SATURATED, 0)
    await trimmed(2201)
    gain["counts"] = 53
    await bus.write(CONTROL, 0x0017)
    expect("saturation bit after a restart", await bus.read(STATUS) & SATURATED, 0)
    await trimmed(53)
    gain["counts"] = 52
    await bus.write(CONTROL, 0x0017)
    await trimmed(52)
    await bus.write(CONTROL, 0x0000)
    await bus.write(CONTROL, 0x0007)
    expect("saturation bit after enabling again", await bus.read(STATUS) & SATURATED, 0)

    for task in tasks:
        task.cancel()
    clock.stop()
    windows = sorted({cycles for cycles, _, _ in counts})
    return dict(passed=not failures, detail="; ".join(failures) or "every register read back",
                windows=windows)
