"""Case 13 of the logic bench: prbs_gen looped into prbs_check (cocotb)."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from harness import Case

FLIPPED_BITS = (0, 13, 31)


async def run_words(dut, count):
    for _ in range(count):
        await RisingEdge(dut.clk)


@cocotb.test()
async def case13_generator_loop(dut):
    case = Case(13, "prbs_gen looped into prbs_check, PRBS7 and PRBS31, single flipped bits")
    Clock(dut.clk, 2000, unit="ps").start()
    for prbs31, name in ((0, "PRBS7"), (1, "PRBS31")):
        dut.rst_n.value = 0
        dut.prbs31.value = prbs31
        dut.realign.value = 1
        dut.flip.value = 0
        await run_words(dut, 3)
        dut.rst_n.value = 1
        await run_words(dut, 3)
        await FallingEdge(dut.clk)
        dut.realign.value = 0
        await run_words(dut, 200)
        await FallingEdge(dut.clk)
        clean = int(dut.error_count.value)
        case.check(int(dut.locked.value) == 1, f"{name}: not locked after 200 words")
        case.check(clean == 0, f"{name}: {clean} errors without a flipped bit")
        counts = []
        for bit in FLIPPED_BITS:
            before = int(dut.error_count.value)
            dut.flip.value = 1 << bit
            await FallingEdge(dut.clk)
            dut.flip.value = 0
            await run_words(dut, 40)
            await FallingEdge(dut.clk)
            counts.append(int(dut.error_count.value) - before)
        case.check(all(c == 3 for c in counts), f"{name}: flipped bits {FLIPPED_BITS} counted {counts}, "
                   "not 3 each")
        case.check(int(dut.locked.value) == 1, f"{name}: lock lost on single errors")
        case.figure(f"{name}_clean_errors", clean)
        case.figure(f"{name}_counts", counts)
    case.finish()
