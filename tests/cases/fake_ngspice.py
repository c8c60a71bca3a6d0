import os
import sys
from pathlib import Path

# stands in for ngspice in pipe mode, damaged in the way that FAKE_NGSPICE names
mode = os.environ.get("FAKE_NGSPICE", "")
values = {"force_v": 0.1, "sense_v": 0.06, "force_a": 1e-3, "rail": 1.0, "rsil_ohms": 700.0}
if mode == "exit":
    sys.exit(1)
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        sys.exit(0)
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "print" and mode != "silent":
        for word in words[1:]:
            print(f"{word} = {'1.0e-0x' if mode == 'word' else values.get(word, 0.5)}", flush=True)
    elif words[0] in ("op", "sp", "dc") and (mode == "gmin" or mode == f"gmin_{words[0]}"):
        print("Note: Starting dynamic gmin stepping", flush=True)
        print("Note: Dynamic gmin stepping completed", flush=True)
    elif words[0] == "op" and mode == "error":
        print("Error: no convergence in the operating point", flush=True)
    elif words[0] == "wrdata":
        header = " frequency " + " ".join(f"{name} {name}" for name in words[2:])
        # a matched 6 dB path from each input to its own output
        through = "".join(" 0.5 0.0" if name in ("s_1_3", "s_3_1", "s_2_4", "s_4_2") else " 0.0 0.0" for name in words[2:])
        rows = "" if mode == "empty" else "\n 2.5e10" + " 0.5 abc" * len(words[2:]) if mode == "garbled" else \
            "".join(f"\n {25e9 + 0.5e9 * row:.6e}{through}" for row in range(15 if mode != "short" else 3))
        if mode != "nofile":
            Path(words[1]).write_text(header + rows + "\n")
    elif words[0] == "stop":
        break
