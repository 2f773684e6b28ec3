# ============================================================================
# fake_ngspice.py        pipe-mode stand-in with set or bad answers
# ============================================================================

import sys

MODE    = sys.argv[1]
ANSWERS = dict(word.split("=", 1) for word in sys.argv[2:])

for line in sys.stdin:
    words = line.split()
    if line.startswith("echo @@end"):
        print(" ".join(words[1:]), flush=True)
    elif line.startswith("echo @@m"):
        if MODE == "garbled":
            print(f"@@m {words[2]} 1.2.3", flush=True)
        elif MODE == "silent":
            sys.exit(0)
        elif MODE == "answer" and words[2] in ANSWERS:
            print(f"@@m {words[2]} {ANSWERS[words[2]]}".rstrip(), flush=True)
    elif line.startswith("tran") and MODE == "silent":
        sys.exit(0)
