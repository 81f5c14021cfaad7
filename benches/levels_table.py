import re
import sys
from pathlib import Path

LSB = 0.8 / 256
CODE = re.compile(r"^(code|model_code)_(\d+) = (\S+)$")

if len(sys.argv) != 3:
    sys.exit("usage: levels_table.py OUT_FOLDER SIGNOFF_LOG")
out, log = Path(sys.argv[1]), Path(sys.argv[2])
command_log = out / "spec" / "convert" / "tt" / "command.log"
if not command_log.exists() or not log.exists():
    sys.exit(f"levels_table.py: the convert run left no {command_log if log.exists() else log}")

codes = {"code": {}, "model_code": {}}
for line in command_log.read_text(errors="replace").splitlines():
    match = CODE.match(line.strip())
    if match:
        codes[match.group(1)][int(match.group(2))] = match.group(3)
if not codes["code"]:
    sys.exit(f"levels_table.py: convert printed no codes; see {command_log}")

print("\nconvert at tt, one conversion a level, each input at its code's centre:\n")
print("| input (V) | code, transistors | code, model | ideal code |")
print("|---|---|---|---|")
for level in sorted(codes["code"]):
    model = codes["model_code"].get(level, "")
    print(f"| {(level + 0.5) * LSB:.5f} | {codes['code'][level]} | {model} | {level} |")
print()
rows = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("row ")]
print("\n".join(rows) if rows else f"signoff judged no row; see {log}")
