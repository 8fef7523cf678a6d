"""Register settings that the logic applies after reset, read from the RTL so that no bench keeps its own."""
import re

from benchlib import ROOT, BenchError

REGISTERS = ROOT / "rtl/register_block.sv"


def reset_settings(text=None):
    """Injection strength and sample delay code after reset: control[5:4] of the control register's reset
    value, and the default of RESET_SAMPLE_DELAY."""
    if text is None:
        if not REGISTERS.is_file():
            raise BenchError(f"{REGISTERS} does not exist")
        text = REGISTERS.read_text()
    control = re.findall(r"(?m)^\s*control\s*<=\s*8'h([0-9a-fA-F]{1,2})\s*;", text)
    delay = re.findall(r"parameter\s+logic\s*\[3:0\]\s*RESET_SAMPLE_DELAY\s*=\s*4'd(\d+)", text)
    if len(control) != 1:
        raise BenchError(f"expected one reset value of the control register, found {len(control)}")
    if len(delay) != 1:
        raise BenchError(f"expected one default of RESET_SAMPLE_DELAY, found {len(delay)}")
    code = int(delay[0])
    if code > 15:
        raise BenchError(f"RESET_SAMPLE_DELAY {code} does not fit four bits")
    return {"strength": (int(control[0], 16) >> 4) & 3, "sample_delay": code}
