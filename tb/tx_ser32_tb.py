"""tx_ser32 testbench: the byte sequence on d8 against the words on d32."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

WORDS = 96
PREAMBLE = 4
# d32 comes from tx_ctrl's flops, so it changes a clock-to-output delay after CK500 rises.
LAUNCH_PS = 100


@cocotb.test(name="ser32_byte_order")
async def ser32_byte_order(dut):
    # Both clocks start together, so CK2G rises on every CK500 rising edge.
    Clock(dut.ck500, 2000, unit="ps").start()
    Clock(dut.ck2g, 500, unit="ps").start()
    dut.rst_n.value = 0
    dut.d32.value = 0
    await ClockCycles(dut.ck500, 4)
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1

    source = random.Random(5)
    words = [source.getrandbits(32) for _ in range(WORDS)]
    bytes_seen = []

    async def launch():
        for word in words:
            await RisingEdge(dut.ck500)
            await Timer(LAUNCH_PS, unit="ps")
            dut.d32.value = word

    cocotb.start_soon(launch())
    for _ in range(4 * (WORDS + 4)):
        await RisingEdge(dut.ck2g)
        await ReadOnly()
        value = dut.d8.value
        bytes_seen.append(int(value) if value.is_resolvable else -1)

    sent = [(word >> (8 * k)) & 0xFF for word in words for k in range(4)]

    # Latency fixed on the preamble words, then every later byte compared
    span = 4 * PREAMBLE
    latency = next((lag for lag in range(32) if bytes_seen[lag:lag + span] == sent[:span]), None)
    assert latency is not None, "the first words do not come out in byte order at any latency up to 32 CK2G cycles"
    compared = list(zip(bytes_seen[latency:], sent))
    errors = sum(seen != byte for seen, byte in compared)
    dut._log.info("latency %d CK2G cycles, %d bytes compared, %d errors", latency, len(compared), errors)
    assert len(compared) >= 4 * (WORDS - 2), f"only {len(compared)} bytes compared"
    assert errors == 0, f"{errors} of {len(compared)} bytes differ at latency {latency}"
