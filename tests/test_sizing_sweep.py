"""Tests of the sweep readers, the amplifier equations and the circuit check."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import amplifier, check, sweep

ROOT = Path(__file__).resolve().parents[1]


def test_sample_at_currents_known_curve():
    # Exponential device, gm = Id / 0.05 V exactly
    vgs = np.linspace(0.1, 0.6, 501)
    ids = 1e-7 * np.exp(vgs / 0.05)
    curves = dict(ids=ids, gm=ids / 0.05, gmb=ids / 0.25, gds=ids / 10,
                  cgs=np.full_like(vgs, 1e-15), vdss=np.full_like(vgs, 0.1))
    rows = sweep.sample_at_currents(vgs, curves, currents=(1e-6, 2e-6, 1.0))
    print("samples", [(f"{r[0]:.1e}", round(r[1], 4), f"{r[2]:.3e}") for r in rows])
    assert len(rows) == 2
    current, gate, gm, gmb, gds, cgs, vdss = rows[0]
    assert gate == pytest.approx(0.05 * math.log(10), abs=1e-3)
    assert gm == pytest.approx(2e-5, rel=0.01)
    assert gmb == pytest.approx(4e-6, rel=0.01)
    assert gds == pytest.approx(1e-7, rel=0.01)
    assert rows[1][2] == pytest.approx(4e-5, rel=0.01)
    assert rows[1][1] - rows[0][1] == pytest.approx(0.05 * math.log(2), abs=1e-3)


def test_sample_at_currents_rejects_bad_curves():
    vgs = np.linspace(0.1, 0.6, 11)
    good = dict(ids=np.exp(vgs), gm=vgs, gmb=vgs, gds=vgs, cgs=vgs, vdss=vgs)
    with pytest.raises(ValueError):
        sweep.sample_at_currents(vgs, dict(good, ids=-np.exp(vgs)))
    with pytest.raises(ValueError):
        sweep.sample_at_currents(vgs, dict(good, ids=np.exp(vgs)[::-1]))
    with pytest.raises(ValueError):
        sweep.sample_at_currents(vgs[:5], good)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep a b\n 0.0 1.0 2.0\n 0.1 3.0 4.0\n")
    names, data = sweep.read_table(path)
    assert names == ["v-sweep", "a", "b"]
    assert data[1, 2] == 4.0
    path.write_text(" v-sweep a b\n 0.0 1.0\n")
    with pytest.raises(ValueError):
        sweep.read_table(path)
    path.write_text(" v-sweep a\n 0.0 nonsense\n")
    with pytest.raises(ValueError):
        sweep.read_table(path)
    with pytest.raises(FileNotFoundError):
        sweep.read_table(tmp_path / "missing.txt")


def test_output_currents_split():
    idle = 40e-6
    n, p = amplifier.output_currents(idle, 0.0)
    assert n == pytest.approx(idle) and p == pytest.approx(idle)
    n, p = amplifier.output_currents(idle, 100e-6)
    print(f"sinking 100 uA: NMOS {n * 1e6:.1f} uA, PMOS {p * 1e6:.1f} uA")
    assert n - p == pytest.approx(100e-6, rel=0.01)
    assert n > p

    # Sourcing mirrors the split
    n2, p2 = amplifier.output_currents(idle, -100e-6)
    assert (n2, p2) == pytest.approx((p, n))
    with pytest.raises(ValueError):
        amplifier.output_currents(0.0, 0.0)


def test_sample_sets():
    assert sweep.sample_set("train", "train") == "train"
    assert sweep.sample_set("check", "train") == "check"
    assert sweep.sample_set("train", "check") == "check"
    voltages = sweep.drain_voltages()
    print("drain voltages", voltages)
    assert not set(sweep.TRAIN_VDS) & set(sweep.CHECK_VDS)
    assert len(voltages) == len(sweep.TRAIN_VDS) + len(sweep.CHECK_VDS)


def test_first_stage_uncoupled_nodes():
    # Without the floating pair each node is its own pull over its own conductance
    v_p, v_n = amplifier.first_stage(40e-6, 20e-6, 1e-7, 4e-7, (0.0, 0.0, 0.0, 0.0))
    print(f"uncoupled: v_p {v_p:.1f}, v_n {v_n:.1f} per volt")
    assert v_p == pytest.approx(20e-6 / 1e-7)
    assert v_n == pytest.approx(40e-6 / 4e-7)


def test_first_stage_coupled_nodes():
    # A stiff floating pair ties both nodes to the pulls over the summed conductance
    v_p, v_n = amplifier.first_stage(40e-6, 20e-6, 1e-7, 4e-7, (1.0, 0.0, 1.0, 0.0))
    print(f"stiff pair: v_p {v_p:.2f}, v_n {v_n:.2f} per volt")
    assert v_p == pytest.approx(60e-6 / 5e-7, rel=1e-4)
    assert v_n == pytest.approx(v_p, rel=1e-4)

    # The same pulls on swapped conductances move the larger swing to the other node
    swapped = amplifier.first_stage(40e-6, 20e-6, 4e-7, 1e-7, (0.0, 0.0, 0.0, 0.0))
    assert swapped[0] == pytest.approx(50.0) and swapped[1] == pytest.approx(400.0)


def test_circuit_sizes_of_cp_amp():
    size = check.circuit_sizes(ROOT / "circuits" / "cp_amp.spice")
    print("cp_amp sizes", {k: round(v, 15) for k, v in size.items()})
    assert (size["w_in_n"], size["l_in_n"]) == (3.0, 3.0)
    assert (size["w_out_p"], size["l_out"]) == (24.0, 0.6)
    assert size["cc"] == pytest.approx(0.675e-12, rel=0.01)
    assert size["rz"] == pytest.approx(9.88e3, rel=0.01)


def test_circuit_sizes_missing_device(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text("* empty amplifier\n.subckt cp_amp inp inn out vdd vss bias\n.ends\n")
    with pytest.raises(ValueError):
        check.circuit_sizes(path)


def test_operating_point_needs_every_device():
    table = {check.vector(d, k, q).lower(): np.array([1e-6])
             for d, k in check.ROLE_DEVICES.values() for q in ("ids", "vds")}
    operating = check.operating_point(table)
    assert operating["out_p"] == (1e-6, 1e-6)
    del table[check.vector("xno", "nmos", "vds").lower()]
    with pytest.raises(ValueError):
        check.operating_point(table)
