"""Figures of the photo bench: log error and slope of the photoreceptor output."""

from bench_data import BenchError, at, data_path, main, read_columns

DECADES = 4
LEAST_PER_DECADE = 4


def figures(argv):
    path = data_path("photo.txt", argv)
    decade, columns = read_columns(path, ["out", "vdd"])
    out = columns["out"]
    # the points from 100 pA to 1 uA, the only ones judged
    pairs = [(x, y) for x, y in zip(decade, out) if -1e-6 <= x <= DECADES + 1e-6]
    if len(pairs) < DECADES * LEAST_PER_DECADE + 1:
        raise BenchError(f"{path} holds {len(pairs)} points from 100 pA to 1 uA, fewer than {LEAST_PER_DECADE} a decade")
    dim = at(decade, out, 0, path)
    bright = at(decade, out, DECADES, path)
    swing = dim - bright
    if swing <= 0:
        raise BenchError(f"the output does not fall with light: {dim:.4f} V at 100 pA, {bright:.4f} V at 1 uA")

    # least-squares line through v against log10 of the photocurrent
    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_y = sum(y for _, y in pairs) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / sum((x - mean_x) ** 2 for x, _ in pairs)
    error = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in pairs)

    print(f"dim_v = {dim:.6g}")
    print(f"bright_v = {bright:.6g}")
    print(f"swing_mv = {swing * 1e3:.6g}")
    print(f"slope_mv_dec = {-slope * 1e3:.6g}")
    print(f"log_error_pct = {error / swing * 100:.6g}")


if __name__ == "__main__":
    main(figures)
