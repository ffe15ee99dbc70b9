"""Pump leg and bias device sizes from the gm/ID tables (build/tables, W = 10 um, |VDS| = 0.6 V)."""
import csv
import math
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"
LEG_CURRENT = 5e-6
SOURCE_AREA = 140.0
FINGER_MAX = 10.0


def load(kind):
    with open(TABLES / f"{kind}.csv") as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def current_density(rows, length, gm_id):
    """Current per um of width at this gm/ID, scaled as 1/L from the nearest tabulated length."""
    nearest = min({row["l_um"] for row in rows}, key=lambda value: abs(value - length))
    points = sorted((row for row in rows if row["l_um"] == nearest), key=lambda row: -row["gm_id"])
    for low, high in zip(points, points[1:]):
        if low["gm_id"] >= gm_id >= high["gm_id"]:
            share = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            density = low["id_w"] + share * (high["id_w"] - low["id_w"])
            return density * nearest / length
    raise ValueError(f"gm/ID {gm_id} is outside the table at L = {nearest} um")


def source_device(rows, gm_id):
    """W and L of a current source of SOURCE_AREA at LEG_CURRENT and the given gm/ID."""
    length = 1.0
    for _ in range(50):
        width = LEG_CURRENT / current_density(rows, length, gm_id)
        length *= math.sqrt(SOURCE_AREA / (width * length))
    return width, length


def gate_cap(rows, width, vdd=1.2):
    """Gate capacitance of a minimum-length switch of this width, from the table at |VGS| = vdd."""
    point = min((row for row in rows if row["l_um"] == 0.13), key=lambda row: abs(row["vgs"] - vdd))
    return point["cgg_f"] / 10.0 * width


def drive_width(rows, load, edge, vdd=1.2, share=0.6):
    """Width of a minimum-length device that swings load by vdd in edge seconds at share of its saturation current."""
    point = min((row for row in rows if row["l_um"] == 0.13), key=lambda row: abs(row["vgs"] - vdd))
    return load * vdd / edge / (share * point["id_w"])


def mismatch_sigma_pct(gm_id, area, avt_mv_um=3.5):
    """Threshold part only, with an assumed AVT; the mismatch run gives the real figure."""
    return gm_id * avt_mv_um * 1e-3 / math.sqrt(area) * 100


if __name__ == "__main__":
    nmos, pmos = load("nmos"), load("pmos")
    print("device        w_um   l_um  fingers  gm/id  area_um2  sigma_pct")
    for name, rows, gm_id in (("nmos source", nmos, 13.0), ("pmos source", pmos, 13.5)):
        width, length = source_device(rows, gm_id)
        print(f"{name:12s} {width:6.1f} {length:6.2f} {math.ceil(width / FINGER_MAX):7d} {gm_id:6.1f} "
              f"{width * length:9.0f} {mismatch_sigma_pct(gm_id, width * length):10.2f}")
    for name, rows, gm_id in (("nmos cascode", nmos, 20.0), ("pmos cascode", pmos, 17.0)):
        width = LEG_CURRENT / current_density(rows, 1.0, gm_id)
        print(f"{name:12s} {width:6.1f} {1.0:6.2f} {math.ceil(width / FINGER_MAX):7d} {gm_id:6.1f} {width:9.0f}")
    print("drawn: nmos source 16/9, pmos source 34/4, nmos cascode 8/1, pmos cascode 20/1 (um)")

    # switch gate buffers: 60 ps at typ leaves about 100 ps at slow_cold
    print()
    print("gate          switch_um  load_ff  nmos_um  pmos_um")
    for name, rows, width, wire in (("legs 1-9 p", pmos, 36.0, 5e-15), ("leg 0 p", pmos, 4.0, 2e-15),
                                    ("legs 1-9 n", nmos, 18.0, 5e-15), ("leg 0 n", nmos, 2.0, 2e-15)):
        # the buffer's own drains add about a quarter of its load
        load = 1.25 * (gate_cap(rows, width) + wire)
        print(f"{name:12s} {width:10.1f} {load * 1e15:8.1f} {drive_width(nmos, load, 60e-12):8.2f} "
              f"{drive_width(pmos, load, 60e-12):8.2f}")
    print("drawn a quarter or more above these, the same on both sides and sized for the p gates: legs 1-9 nand 9/7 "
          "(series nmos, about twice, since only the pre-inverter sees their gates), nor 3/14 (series pmos); leg 0 inverters 1.4/3.2 (um), over three times the p gate's need, since "
          "a faster leg 0 lowers the drawn pump's gain mismatch at short leads in narrow")

    # the enable gates' pre-inverters, so that the pfd sees none of the nand's or nor's inputs
    print()
    print("pre-inverter  gate_nmos_um  gate_pmos_um  load_ff  nmos_um  pmos_um")
    for name, gate_n, gate_p in (("nand input", 9.0, 7.0), ("nor input", 3.0, 14.0)):
        load = 1.25 * (gate_cap(nmos, gate_n) + gate_cap(pmos, gate_p) + 2e-15)
        print(f"{name:12s} {gate_n:13.1f} {gate_p:13.1f} {load * 1e15:8.1f} {drive_width(nmos, load, 60e-12):8.2f} "
              f"{drive_width(pmos, load, 60e-12):8.2f}")
    print("drawn 1.1/2.8 (um) for the larger load without margin, since its gate loads the pfd line, the same before both")

    # vrep holds while one side's legs dump alone
    droop = 10 * LEG_CURRENT * 5e-9 / 20e-12
    print()
    print(f"vrep: 50 uA for a 5 ns lead into 20 pF droops {droop * 1e3:.1f} mV")
    print("sources leave about 0.15 V of drain voltage from rppd 57 um x 0.5 um (about 30 kohm) times 5 uA")
    print("fingers no wider than 10 um: wider single fingers lose current in the kit's model")
    print("legs 1-9 are leg 0's devices with m=9, so the kit draws the mismatch of nine legs in parallel")
