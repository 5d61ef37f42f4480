# ==============================================================================
# test_devices.py  size rules and model-range check
# ==============================================================================

import json
import pathlib

import pytest

from vernal_tick import devices
from vernal_tick.devices import ModelRefusal, SizeError, check_model_range, check_size

CASES = pathlib.Path(__file__).parent / "cases"


def _no_simulation(*arguments):
    raise AssertionError("ngspice started for a cached size")


# ==============================================================================
# size rules
# ==============================================================================

@pytest.mark.parametrize("model", devices.MODELS)
def test_minimum_size_accepted(model):
    check_size(model, 0.42, 0.15)
    check_size(model, 10.0, 10.0, nf=4)


@pytest.mark.parametrize("model, w, l, nf, reason", [
    ("nfet_01v8",      0.415,  0.15,  1,    "minimum"),
    ("pfet_01v8",      0.42,   0.145, 1,    "minimum"),
    ("nfet_01v8",      0.4225, 0.15,  1,    "grid"),
    ("pfet_01v8",      0.42,   0.1525, 1,   "grid"),
    ("nokit_nfet",     0.42,   0.15,  1,    "model"),
    ("nfet_g5v0d10v5", 0.42,   0.5,   1,    "model"),
    ("nfet_01v8",      0.42,   0.15,  0,    "positive integer"),
    ("nfet_01v8",      0.42,   0.15,  2.0,  "positive integer"),
    ("nfet_01v8",      0.42,   0.15,  True, "positive integer"),
    ("nfet_01v8",      "0.42", 0.15,  1,    "not a number"),
    ("nfet_01v8",      0.42,   float("inf"), 1, "not finite"),
    ("pfet_01v8",      float("nan"), 0.15, 1, "not finite"),
])
def test_size_refused(model, w, l, nf, reason):
    with pytest.raises(SizeError, match=reason) as refusal:
        check_size(model, w, l, nf)
    assert model in str(refusal.value)


def test_size_error_is_value_error():
    assert issubclass(SizeError, ValueError)


# ==============================================================================
# ngspice output
# ==============================================================================

def test_output_accepted():
    text = (CASES / "devices_op_accepted.txt").read_text()
    assert devices.read_operating_point(text, 0) == pytest.approx(-5.45298e-07)


def test_output_wrong_temperature():
    text = (CASES / "devices_op_accepted.txt").read_text()
    with pytest.raises(ModelRefusal, match="60"):
        devices.read_operating_point(text, 60)


def test_output_fatal():
    text = (CASES / "devices_op_pclm_fatal.txt").read_text()
    with pytest.raises(ModelRefusal, match="Pclm = -0.00432268 is not positive"):
        devices.read_operating_point(text, 0)


def test_output_garbled():
    text = (CASES / "devices_op_garbled.txt").read_text()
    with pytest.raises(ModelRefusal):
        devices.read_operating_point(text, 0)


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n"])
def test_output_empty(text):
    with pytest.raises(ModelRefusal):
        devices.read_operating_point(text, 0)


# ==============================================================================
# model range
# ==============================================================================

@pytest.mark.parametrize("model", devices.MODELS)
def test_model_range_accepted(model, tmp_path, monkeypatch):
    check_model_range(model, 0.42, 10.0, cache=tmp_path)
    record = json.loads(next(tmp_path.glob("*.json")).read_text())
    assert record["status"] == "accepted"
    assert len(record["currents"]) == 10

    monkeypatch.setattr(devices, "_simulate", _no_simulation)
    check_model_range(model, 0.42, 10.0, cache=tmp_path)


@pytest.mark.parametrize("model, w, l, place", [
    ("nfet_01v8", 0.42, 20.0, "at ss 0 C"),
    ("pfet_01v8", 0.55, 10.0, "at ff 0 C"),
])
def test_model_range_refused(model, w, l, place, tmp_path, monkeypatch):
    with pytest.raises(SizeError, match=place) as refusal:
        check_model_range(model, w, l, cache=tmp_path)
    assert "Pclm" in str(refusal.value)

    # Refusals are cached, so the second call must not start ngspice
    monkeypatch.setattr(devices, "_simulate", _no_simulation)
    with pytest.raises(SizeError, match=place):
        devices.validate(model, w, l, cache=tmp_path)


def test_broken_cache_is_rerun(tmp_path, monkeypatch):
    (tmp_path / "nfet_01v8_w420_l10000_nf1.json").write_text('{"status": "accepted"}')
    calls = []

    def refuse(*arguments):
        calls.append(arguments)
        raise SizeError("rerun")

    monkeypatch.setattr(devices, "_simulate", refuse)
    with pytest.raises(SizeError, match="rerun"):
        check_model_range("nfet_01v8", 0.42, 10.0, cache=tmp_path)
    assert len(calls) == 1


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice"):
        check_model_range("nfet_01v8", 0.42, 10.0, cache=tmp_path)


@pytest.mark.parametrize("script, reason", [
    ("exit 0",              "expected one analysis"),
    ("echo garbage; exit 1", "expected one analysis"),
    ("kill -SEGV $$",       "signal"),
])
def test_broken_ngspice_refused(script, reason, tmp_path, ngspice_stand_in):
    ngspice_stand_in(script)
    with pytest.raises(SizeError, match=reason):
        check_model_range("nfet_01v8", 0.42, 10.0, cache=tmp_path / "cache")


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        check_model_range("nfet_01v8", 0.42, 10.0, cache=tmp_path)


def test_missing_model_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="does not exist"):
        check_model_range("nfet_01v8", 0.42, 10.0, cache=tmp_path)


def test_timeout_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "RUN_TIMEOUT_S", 0.5)
    with pytest.raises(SizeError, match="no result within"):
        check_model_range("nfet_01v8", 0.42, 12.0, cache=tmp_path)
    assert not list(tmp_path.glob("*.json"))
