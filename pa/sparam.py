import argparse
import sys

import numpy as np

from pa.raw import read_raw, RawError
from pa.rf import MeasureError, mu_factors, worst


def parse_pairs(text):
    """Port pairs such as "1,2 3,4", each an input and an output port."""
    pairs = []
    for item in text.split():
        ports = item.split(",")
        if len(ports) != 2 or not all(port.isdigit() for port in ports) or ports[0] == ports[1]:
            raise MeasureError(f"port pair '{item}' is not two distinct port numbers")
        pairs.append((int(ports[0]), int(ports[1])))
    if not pairs:
        raise MeasureError("no port pair given")
    return pairs


def least_mu(paths, fmin, fmax, pairs=((1, 2),)):
    """(mu, file, input port, frequency) of the least mu over every file and port pair."""
    results = []
    for path in paths:
        plot = read_raw(path)[0]
        frequency = plot.vector("frequency")
        band = (frequency >= fmin) & (frequency <= fmax)
        if not band.any():
            raise MeasureError(f"{path} has no point between {fmin} and {fmax} Hz")
        for first, second in pairs:
            names = [f"s_{first}_{first}", f"s_{first}_{second}", f"s_{second}_{first}",
                     f"s_{second}_{second}"]
            s = [plot.vector(name)[band] for name in names]
            mu_load, mu_source = mu_factors(*s)
            index, value = worst(np.minimum(mu_load, mu_source))
            results.append((value, path, first, float(frequency[band][index])))
    if not results:
        raise MeasureError("no S-parameter file given")
    return min(results)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+")
    parser.add_argument("--fmin", type=float, default=10e6)
    parser.add_argument("--fmax", type=float, default=20e9)
    parser.add_argument("--pairs", default="1,2", help='port pairs, for example "1,2 3,4"')
    args = parser.parse_args(argv)
    try:
        value, path, port, frequency = least_mu(args.raw, args.fmin, args.fmax,
                                                parse_pairs(args.pairs))
    except (RawError, MeasureError, OSError) as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    print(f"mu_min = {value:.5f}")
    print(f"least mu in {path.rsplit('/', 1)[-1]} from port {port} at {frequency / 1e9:.4f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
