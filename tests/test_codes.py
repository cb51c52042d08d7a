import re
from pathlib import Path

from model.codes import CODES

RTL = Path(__file__).resolve().parents[1] / "rtl" / "registers.sv"


def test_logic_reset_codes_match_the_model():
    text = RTL.read_text()
    match = re.search(r"PUMP_RESET\s*=\s*\{([^}]*)\}", text)
    assert match, "registers.sv has no PUMP_RESET"
    words = [int(word.split("'h")[1], 16) for word in match.group(1).split(",")]
    assert len(words) == 8
    # band 7 first
    for band, word in zip(range(7, -1, -1), words):
        assert CODES[band] == (word & 0xF, word >> 4)
