# ============================================================================
# fake_ngspice.py        pipe-mode stand-in that answers badly
# ============================================================================

import sys

MODE = sys.argv[1]

for line in sys.stdin:
    words = line.split()
    if line.startswith("echo @@end"):
        print(" ".join(words[1:]), flush=True)
    elif line.startswith("echo @@m"):
        if MODE == "garbled":
            print(f"@@m {words[2]} 1.2.3", flush=True)
        elif MODE == "silent":
            sys.exit(0)
    elif line.startswith("tran") and MODE == "silent":
        sys.exit(0)
