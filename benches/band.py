"""Band search: the VCO and regulator open loop at vctrl = 0.5 V in each band code, the band nearest 403 MHz."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import measure  # noqa: E402
from vco_harness import (STOP, SETTLE, VCTRL, SimulationError, bench_source, harness, read_data,  # noqa: E402
                         ring_level, run_all, spiceinit)

TARGET = 403e6


def deck(header_text, netlist_text, band, data):
    return f"""* band search: band {band}, vctrl {VCTRL} V
{header_text}
{bench_source(netlist_text)}
{harness(band)}
.control
save v(ring) v(out) v(vreg)
tran 5p {STOP} 0 40p
wrdata {data} v(ring) v(out) v(vreg)
.endc
.end
"""


def band_frequency(data):
    t, (ring, out, vreg) = read_data(data, 3)
    return measure.ring_frequency(t, ring, ring_level(t, ring), SETTLE, STOP)


def search(header_text, netlist_text, folder):
    """Run the four band codes; return the band nearest TARGET and every band's frequency in Hz."""
    folder = Path(folder)
    spiceinit(folder)
    paths = []
    for band in range(4):
        path = folder / f"band{band}.sp"
        path.write_text(deck(header_text, netlist_text, band, (folder / f"band{band}.data").name))
        paths.append(path)
    run_all(paths)
    found = {band: band_frequency(folder / f"band{band}.data") for band in range(4)}
    best = min(found, key=lambda band: abs(found[band] - TARGET))
    return best, found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    band, found = search(header, netlist, folder / "band")
    for code, frequency in sorted(found.items()):
        print(f"f_band{code}_mhz = {frequency / 1e6:.3f}")
    print(f"band = {band}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"band: {error}")
