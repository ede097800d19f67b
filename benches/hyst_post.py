import os
import sys

sys.path.insert(0, os.getcwd())
from model.hysteresis import error_pct, hysteresis, hysteresis_eq16, read_codes, worst_code


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = read_codes(os.path.join(folder, "hyst_codes.txt"))
        lines = []
        for row in sorted(rows, key=lambda item: item["code"]):
            code = f"{row['code']:02b}"
            equation = hysteresis(row["b0_v"], row["ih_a"], row["id_a"])
            eq16 = hysteresis_eq16(row["b0_v"], row["ih_a"], row["id_a"])
            lines.append(f"vh{code}_mv = {row['vh_v'] * 1e3:.2f}")
            lines.append(f"eq{code}_mv = {equation * 1e3:.2f}")
            lines.append(f"eq16_{code}_mv = {eq16 * 1e3:.2f}")
            lines.append(f"ih{code}_ua = {row['ih_a'] * 1e6:.3f}")
            lines.append(f"err{code}_pct = {error_pct(equation, row['vh_v']):.2f}")
        _, worst = worst_code(rows)
    except (OSError, ValueError) as error:
        print(f"hyst: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"eq_err_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
