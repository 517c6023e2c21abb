"""The logic's surroundings in cocotb: clkdiv's clocks (tb_gigdq.sv), the register port, and the
analog blocks the training reads, answered by the model (model/gigdq_model.py):
  zq_cmp  on each rise of zq_strobe: gm.zq_cmp at the side, codes and swap the logic drives
  psdl    on each fall of psdl_clr: therm = 2^count - 1, at the trims, dcd and tap the logic
          drives, from
            psdl_sel 0, 1  replica A, B: the one-hot pulse rep_q sends (pol 0), gm.psdl_count of
                           its width from gm.ui_widths_ps (path replica)
            psdl_sel 2     pad_mon: the data words the logic sends on d[7:0] (each byte read on
                           ld, from four bytes before clr falls to its rise: one pattern, a
                           1 or a 0 in UI k of every nibble), gm.pm_count at pm_swap; a pol
                           other than one-cold XOR swap makes the psdl see the gap between the
                           pulses, which reads 64
          the first read after qec_en rises reads low, as gm.psdl_first_count (F23), or by
          first_drop counts where a case sets it; the pad reads numbered in pm_clip read 64
A drive the logic gets wrong (a replica pattern that is not one-hot, a pad word that is not one
pattern or changes in a read, a pad read with pm_en or tx_en low, a wrong pol) is kept in
Lane.errors and fails the test that made it."""
import collections
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import FallingEdge, RisingEdge, Timer, with_timeout  # noqa: E402
from cocotb.triggers import SimTimeoutError  # noqa: E402

from model import gigdq_model as gm  # noqa: E402

# register map (rtl/README.md)
A_MODE, A_CMD, A_STATUS = 0x00, 0x01, 0x02
A_CODES = {"vref": 0x03, "ffe": 0x04, "dly": 0x05, "zq_pu": 0x06, "zq_pd": 0x07,
           "t0": 0x08, "t1": 0x09, "t2": 0x0A, "t3": 0x0B, "dcd": 0x0C, "tap": 0x0D,
           "o0": 0x12, "o1": 0x13, "o2": 0x14, "o3": 0x15, "ptap": 0x16}
A_PRBS_ERR, A_PRBS_CHK, A_QEC_INFO, A_DCD_INFO, A_PAD_INFO = 0x0E, 0x0F, 0x10, 0x11, 0x17
SIGNED = ("o0", "o1", "o2", "o3")
RESET_CODES = {"vref": 45, "ffe": 0, "dly": 7, "zq_pu": 16, "zq_pd": 16, "t0": 0, "t1": 0,
               "t2": 0, "t3": 0, "dcd": 16, "tap": 16, "o0": 0, "o1": 0, "o2": 0, "o3": 0,
               "ptap": 16}
MISSION, TRAINING, POWER_DOWN = 0, 1, 2
CMD = {"zq": 0x01, "qec": 0x02, "dcd": 0x04, "cal": 0x20}
CMD_CHK_CLEAR, CMD_GEN_RESTART = 0x08, 0x10
STATUS_BITS = ("busy", "zq_done", "zq_fail", "zq_fail_pd", "qec_done", "qec_fail_qec",
               "dcd_done", "dcd_fail")
CAUSES = {0: "none", 1: "clipped count", 2: "pass count spent", 3: "trim at 63",
          4: "dcd at 0 or 31", 5: "dcd step count spent"}
PSDL_PM = 2                                     # psdl_sel: 0 A, 1 B, 2 pad_mon

# time-outs from the RTL's parameters (gigdq_zq, gigdq_qec), in clk125 cycles
READ_CYCLES = 2 + 9 + 1                         # clr, settle, two flops and count, take
PAD_CYCLES = 6 + 9 + 1                          # the same with the pad's longer clear
JOB_CYCLES = 6 + 1                              # the job result's stages, the sequencer's wait
RANGE_READS = 7 * 4                             # 5 approximations and 2 comparisons, 4 UIs
PAD_READS = 16                                  # 4 UIs, one-hot and one-cold, swap 0 and 1
RERANGES = 3
# and one warm-up read a training, discarded (F23)
ZQ_LIMIT = 2 * 64 * 16 + 64                     # both sides at their step limit
QEC_LIMIT = (1 + 4 * RANGE_READS + 127 * 16) * READ_CYCLES + (4 * 7 + 127) * JOB_CYCLES + 256
DCD_LIMIT = ((1 + (RERANGES + 1) * 7 * PAD_READS + (40 + RERANGES) * PAD_READS) * PAD_CYCLES
             + ((RERANGES + 1) * 7 + 40 + RERANGES) * JOB_CYCLES + 256)
CALS = 4                                        # CAL's rounds, each a pad read, a replica read
CAL_LIMIT = ((1 + (RERANGES * 7 + 1 + CALS + RERANGES) * PAD_READS) * PAD_CYCLES   # and passes
             + (RERANGES * RANGE_READS + CALS * 128 * 16) * READ_CYCLES
             + (RERANGES * 7 + CALS * 130) * JOB_CYCLES + 256)
LIMITS = {"zq": ZQ_LIMIT, "qec": QEC_LIMIT, "dcd": DCD_LIMIT, "cal": CAL_LIMIT}
CLK125_NS = 8


def onehot_index(q, pol):
    """UI k of the replicas' pattern: rep_q = 1 << k (pol 0) or its complement (pol 1)."""
    q = q if pol == 0 else (~q) & 0xF
    return {1: 0, 2: 1, 4: 2, 8: 3}.get(q)


def pad_word(byte):
    """(k, word) of a byte on d[7:0]: both nibbles 1 << k (word +1, one-hot) or both its
    complement (word -1, one-cold); None for any other byte."""
    lo, hi = byte & 0xF, byte >> 4
    if lo != hi:
        return None
    for word, q in ((+1, lo), (-1, (~lo) & 0xF)):
        k = {1: 0, 2: 1, 4: 2, 8: 3}.get(q)
        if k is not None:
            return k, word
    return None


class Lane:
    """The logic with its clocks, register port and model-answered analog blocks."""

    def __init__(self, dut, corner, skew_ps=(0.0, 0.0, 0.0, 0.0), cmp_stuck=None,
                 first_drop=None, pm_clip=()):
        self.dut = dut
        self.first_drop = first_drop
        self.pm_clip = set(pm_clip)
        self.pad_reads = 0
        self.pad_log = []                # (swap, k, word, pol, tap, dcd, count) of each pad read
        self.bytes = collections.deque(maxlen=64)
        self.nbytes = 0
        self.first = True
        self.first_reads = []
        self.c = corner
        self.skew = [float(s) for s in skew_ps]
        self.cmp_stuck = cmp_stuck
        self.errors = []
        self.reads = 0
        self.strobes = 0

    # ------------------------------------------------------------ start, reset, clocks
    async def start(self):
        d = self.dut
        d.rst_n.value = 1
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.tx_word.value = 0
        d.rx_word.value = 0
        d.rx_valid.value = 0
        d.zq_cmp.value = 0
        d.therm.value = 0
        Clock(d.c0, 2, unit="ns").start()
        await Timer(3, unit="ns")
        d.rst_n.value = 0
        for _ in range(10):
            await RisingEdge(d.c0)
        await FallingEdge(d.c0)
        d.rst_n.value = 1
        cocotb.start_soon(self._zq())
        cocotb.start_soon(self._psdl())
        cocotb.start_soon(self._psdl_enable())
        cocotb.start_soon(self._bytes())
        for _ in range(4):
            await RisingEdge(d.clk125)

    async def _zq(self):
        d = self.dut
        while True:
            await RisingEdge(d.zq_strobe)
            self.strobes += 1
            if self.cmp_stuck is not None:
                d.zq_cmp.value = self.cmp_stuck
                continue
            if not int(d.zq_en.value):
                self.errors.append("zq_cmp strobed with zq_en low")
                continue
            side = "pd" if int(d.zq_side.value) else "pu"
            d.zq_cmp.value = gm.zq_cmp(self.c, side, int(d.zq_pu.value), int(d.zq_pd.value),
                                       int(d.zq_swap.value))

    async def _psdl_enable(self):
        while True:
            await FallingEdge(self.dut.qec_en)
            self.first = True

    async def _bytes(self):
        d = self.dut
        while True:
            await FallingEdge(d.ld)
            self.bytes.append(int(d.d.value))
            self.nbytes += 1

    def _first(self, n, sign):
        if self.first:
            low = (gm.psdl_first_count(self.c, n, sign) if self.first_drop is None
                   else max(0, n - self.first_drop))
            self.first_reads.append((n, low))
            n, self.first = low, False
        return n

    async def _psdl(self):
        d = self.dut
        while True:
            await FallingEdge(d.psdl_clr)
            self.reads += 1
            if not int(d.qec_en.value):
                self.errors.append("psdl released with qec_en low")
                continue
            sel = int(d.psdl_sel.value)
            if sel == PSDL_PM:
                await self._pad_read()
                continue
            if sel not in (0, 1):
                self.errors.append(f"psdl_sel {sel}")
                continue
            pol = int(d.psdl_pol.value)
            k = onehot_index(int(d.rep_q.value), pol)
            if k is None or pol:
                self.errors.append(f"replica pattern {int(d.rep_q.value):04b} with pol {pol}")
                continue
            trims = [int(getattr(d, f"t{i}").value) for i in range(4)]
            w = gm.ui_widths_ps(self.c, trims, int(d.dcd.value), self.skew, "replica", +1)[k]
            n = gm.psdl_count(self.c, w, int(d.tap.value), +1, "B" if sel else "A")
            d.therm.value = (1 << self._first(n, +1)) - 1
            await RisingEdge(d.psdl_clr)
            d.therm.value = 0

    async def _pad_read(self):
        """pad_mon's pulse for the words on d[7:0] at pm_swap, as psdl counts it."""
        d = self.dut
        self.pad_reads += 1
        if not (int(d.pm_en.value) and int(d.tx_en.value)):
            self.errors.append("pad read with pm_en or tx_en low")
        start = self.nbytes - 4                          # four bytes before clr fell
        for _ in range(2):
            await FallingEdge(d.ld)
        seen = list(self.bytes)[-(self.nbytes - start):]
        pats = {pad_word(b) for b in seen}
        if len(pats) != 1 or None in pats:
            self.errors.append(f"pad read {self.pad_reads}: bytes {[hex(b) for b in seen]}")
            await RisingEdge(d.psdl_clr)
            return
        (k, word), = pats
        swap, pol = int(d.pm_swap.value), int(d.psdl_pol.value)
        trims = [int(getattr(d, f"t{i}").value) for i in range(4)]
        dcd, tap = int(d.dcd.value), int(d.tap.value)
        if pol != (int(word == -1) ^ swap):
            self.errors.append(f"pad read {self.pad_reads}: pol {pol} for word {word} at swap "
                               f"{swap}")
            n = 64                                       # the gap between the pulses
        else:
            n = gm.pm_count(self.c, trims, dcd, self.skew, k, word, swap, tap)
        n = self._first(n, -1 if pol else +1)
        if self.pad_reads in self.pm_clip:
            n = 64
        self.pad_log.append((swap, k, word, pol, tap, dcd, n))
        d.therm.value = (1 << n) - 1
        await RisingEdge(d.psdl_clr)
        d.therm.value = 0
        held = list(self.bytes)[-(self.nbytes - start):]
        if {pad_word(b) for b in held} != pats:
            self.errors.append(f"pad read {self.pad_reads}: the word changed during the read")

    # ------------------------------------------------------------ register port
    async def write(self, addr, value):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_we.value = 1
        d.reg_addr.value = addr
        d.reg_wdata.value = value
        await FallingEdge(d.clk125)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_addr.value = addr
        await Timer(1, unit="ns")
        return int(d.reg_rdata.value)

    async def codes(self):
        out = {}
        for name, a in A_CODES.items():
            v = await self.read(a)
            out[name] = v - 0x10000 if name in SIGNED and v & 0x8000 else v
        return out

    async def status(self):
        s = await self.read(A_STATUS)
        st = {name: (s >> i) & 1 for i, name in enumerate(STATUS_BITS)}
        st["cause"] = CAUSES.get((s >> 8) & 7, "unknown")
        st["refused"] = (s >> 11) & 1
        st["prbs_locked"] = (s >> 12) & 1
        st["cal_done"] = (s >> 13) & 1
        st["cal_fail"] = (s >> 14) & 1
        st["dcd_stale"] = (s >> 15) & 1
        st["pad_spread"] = await self.read(A_PAD_INFO)
        info = await self.read(A_QEC_INFO)
        st["passes"] = info & 0x7F
        st["spread"] = info >> 7
        dsum = await self.read(A_DCD_INFO)
        st["dsum"] = dsum - 0x10000 if dsum & 0x8000 else dsum
        return st

    async def set_mode(self, mode, prbs=True):
        await self.write(A_MODE, mode | (4 if prbs else 0))

    # ------------------------------------------------------------ training
    async def train(self, step):
        """Run one training step (zq, qec, dcd or cal) in training mode; returns the clk125
        cycles it took. Raises AssertionError when the command is refused or the logic does not
        end within the step's time-out."""
        d = self.dut
        await self.write(A_CMD, CMD[step])
        t0 = cocotb.utils.get_sim_time("ns")
        for _ in range(3):
            await RisingEdge(d.clk125)
        st = await self.status()
        assert not st["refused"], f"{step}: command refused"
        assert int(d.busy.value), f"{step}: the logic did not start"
        try:
            left = LIMITS[step] * CLK125_NS - (cocotb.utils.get_sim_time("ns") - t0)
            await with_timeout(FallingEdge(d.busy), left, "ns")
        except SimTimeoutError:
            raise AssertionError(f"{step}: still busy after {LIMITS[step]} clk125 cycles") \
                from None
        return int((cocotb.utils.get_sim_time("ns") - t0) // CLK125_NS)

    async def run(self, steps, regs=None):
        """Write regs, train each step in training mode, return to mission; returns every code,
        the status and the cycles each step took."""
        for name, v in (regs or {}).items():
            await self.write(A_CODES[name], int(v))
        await self.set_mode(TRAINING)
        cycles = {}
        for step in steps:
            cycles[step] = await self.train(step)
        await self.set_mode(MISSION)
        out = await self.codes()
        out.update(await self.status())
        out["cycles"] = cycles
        assert not self.errors, "; ".join(self.errors[:5])
        return out
