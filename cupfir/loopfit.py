"""The loop as it ran: a least-squares fit of x2 at the clock edges to the decisions of a sine run.

    y(n) - 2 y(n-1) + y(n-2) = -sum_k c_k b(n-k) - sum_p c_p prod_{k in p} b(n-k) + sum_j d_j u(n-j) + e

c_k is the loop's numerator over (1 - z^-1)^2, which the tap solve sets to 2, -1; the products of
two and three decisions catch a response that depends on the pattern. The fitted loop is then run
like the ideal one and averaged over input bins and phases, which a single record cannot give.
"""
import argparse
import itertools

import numpy as np

from cupfir import bitstream, command, loopsim, taps

LAGS = 6
INPUT_LAGS = 4
PRODUCTS = [group for size in (2, 3) for group in itertools.combinations(range(1, 5), size)]
SETTLE = 64
FULL_SCALE = 0.8


def edge_samples(path, k1, k2):
    """x2 and x1 at each rising clock edge in loop units, the input, and the decision taken there."""
    time, clock, _, vin, vref, vdd, decision, x1, x2 = bitstream.read_wave(path)
    supply = bitstream.supply_level(vdd)
    rising = bitstream.crossings(time, clock, supply / 2, True)
    falling = bitstream.crossings(time, clock, supply / 2, False)
    rising = rising[rising > time[np.argmax(vdd > 0.98 * supply)]][:-1]
    # the first flip-flop takes each decision at the next falling edge
    taken = np.array([falling[falling > edge][0] for edge in rising])
    y = np.interp(rising, time, x2) / (FULL_SCALE * k1 * k2)
    x = np.interp(rising, time, x1) / (FULL_SCALE * k1)
    u = np.interp(rising, time, vin) / np.interp(rising, time, vref)
    bits = np.where(np.interp(taken, time, decision) > supply / 2, 1.0, -1.0)
    return [values[SETTLE:] for values in (rising, y, x, u, bits)]


def regressors(y, bits, u):
    start = LAGS + 4
    rows, target = [], []
    for n in range(start, len(y)):
        row = [-bits[n - lag] for lag in range(1, LAGS + 1)] + [u[n - lag] for lag in range(INPUT_LAGS)] + [1.0]
        row += [-np.prod([bits[n - lag] for lag in group]) for group in PRODUCTS]
        rows.append(row)
        target.append(y[n] - 2 * y[n - 1] + y[n - 2])
    return np.array(rows), np.array(target), start


def fit(y, bits, u, outlier=5.0, floor=0.02, passes=4):
    """Numerator, product terms, residual, and the samples left out as outliers (5 sigma, 4 passes)."""
    rows, target, start = regressors(y, bits, u)
    keep = np.ones(len(target), dtype=bool)
    for _ in range(passes):
        coefficients = np.linalg.lstsq(rows[keep], target[keep], rcond=None)[0]
        error = target - rows @ coefficients
        keep = np.abs(error) < max(outlier * error[keep].std(), floor)
    numerator = np.concatenate([[0.0], coefficients[:LAGS]])
    products = list(zip(PRODUCTS, coefficients[LAGS + INPUT_LAGS + 1:]))
    return numerator, products, float(error[keep].std()), np.nonzero(~keep)[0] + start


def simulate(numerator, products, theta, amplitude, signal_bin, samples, phase=0.0):
    """Bitstream of a loop given by its numerator over (1 - z^-1)^2 and its product terms, with the
    ideal input path. No decision reaches the record before its first sample, as in the tap script.
    """
    numerator = np.concatenate([np.asarray(numerator, dtype=float), np.zeros(LAGS + 1)])[:LAGS + 1]
    if numerator[0] != 0.0:
        raise ValueError("the numerator must start with 0: a decision reaches its own sample")
    patterns = np.array(list(itertools.product((1.0, -1.0), repeat=LAGS)))
    feedback = patterns @ numerator[1:LAGS + 1]
    for group, value in products:
        feedback = feedback + value * np.prod(patterns[:, [lag - 1 for lag in group]], axis=1)
    weights = 2 ** np.arange(LAGS)[::-1]
    forced = loopsim.input_response(np.arange(samples), amplitude, 2 * np.pi * signal_bin / samples, phase,
                                    theta)[1]
    bits = np.ones(samples)
    previous = older = 0.0
    for n in range(samples):
        if n >= LAGS:
            reached = feedback[int(weights @ (bits[n - LAGS:n][::-1] < 0))]
        else:
            history = np.concatenate([bits[:n][::-1], np.zeros(LAGS - n)])
            reached = history @ numerator[1:] + sum(value * np.prod(history[[lag - 1 for lag in group]])
                                                    for group, value in products)
        accumulated = 2 * previous - older + reached
        bits[n] = 1.0 if forced[n] >= accumulated else -1.0
        older, previous = previous, accumulated
    return bits


def averaged_sqnr(numerator, products, theta, amplitude=0.5, phases=2):
    return taps.pooled_sqnr(lambda signal_bin, phase: simulate(
        numerator, products, theta, amplitude, signal_bin, taps.SAMPLES, phase), phases=phases)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the loop to a sine run and average its SQNR")
    parser.add_argument("wave", help="sine_wave.txt of adc_sine")
    parser.add_argument("--k1", type=float, required=True)
    parser.add_argument("--k2", type=float, required=True)
    parser.add_argument("--theta", type=float, required=True)
    args = parser.parse_args(argv)
    _, y, _, u, bits = edge_samples(args.wave, args.k1, args.k2)
    numerator, products, residual, outliers = fit(y, bits, u)
    print(f"numerator = {' '.join(f'{value:.4f}' for value in numerator)}")
    print("products = " + ", ".join(f"{group}: {value:.4f}" for group, value in products))
    print(f"residual = {residual:.5f}")
    print(f"outliers = {' '.join(str(sample) for sample in outliers) or 'none'}")
    print(f"fitted_sqnr_db = {averaged_sqnr(numerator, products, args.theta):.2f}")
    print(f"target_sqnr_db = {averaged_sqnr(np.array([0.0, 2.0, -1.0, 0, 0, 0, 0]), [], args.theta):.2f}")
    return 0


if __name__ == "__main__":
    command.run(main)
