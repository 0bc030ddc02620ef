import os
import re
import subprocess
from pathlib import Path

import pytest

from jeweleye import deck
from jeweleye.deck import DeckError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "fet_models_small.spice"
NETLIST = CASES / "trim_netlist.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
NGSPICE = "/usr/local/bin/ngspice"


def kept_models(text):
    return sorted(re.findall(r"^\.model\s+(\S+)", text, re.M))


# BIN SELECTION

def test_netlist_keeps_the_bins_it_selects():
    text, kept = deck.trim_fet_models(SMALL.read_text(), [NETLIST.read_text()])
    # unit at weight 1 and 4 (w 0.5 and 2) and the literal nfet (w 0.5, l 0.15); the pfet at w 4 and
    # w/nf 2, which sits on the edge between bins 1 and 3
    assert kept_models(text) == ["nshort_model.2", "nshort_model.3", "pshort_model.1", "pshort_model.3"]
    assert kept == {"sky130_fd_pr__nfet_01v8": 2, "sky130_fd_pr__pfet_01v8": 2}
    assert "nhv_model" not in text and ".param outside_param = 1" in text


def test_a_doubled_width_moves_the_bin():
    doubled = NETLIST.read_text().replace("w={0.5*weight}", "w={1.0*weight}").replace("weight=4", "weight=8")
    text, _ = deck.trim_fet_models(SMALL.read_text(), [doubled])
    # unit at w 1 (edge of bins 2 and 3) and w 8 (bin 4)
    assert [name for name in kept_models(text) if name.startswith("nshort")] == [
        "nshort_model.2", "nshort_model.3", "nshort_model.4"]


def test_sizes_follow_the_subcircuit_parameters():
    sizes = deck.instance_sizes([NETLIST.read_text()], {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"})
    assert sizes["sky130_fd_pr__nfet_01v8"] == {(0.5e-6, 0.5e-6, 1.0), (0.5e-6, 2e-6, 1.0), (0.15e-6, 0.5e-6, 1.0)}
    assert sizes["sky130_fd_pr__pfet_01v8"] == {(0.15e-6, 4e-6, 2.0)}


def test_a_computed_size_keeps_the_whole_family():
    unknown = NETLIST.read_text().replace("w={0.5*weight}", "w={0.5*unknown_scale}")
    text, kept = deck.trim_fet_models(SMALL.read_text(), [unknown])
    assert kept["sky130_fd_pr__nfet_01v8"] == 4
    assert kept["sky130_fd_pr__pfet_01v8"] == 2


def test_a_device_outside_every_bin_fails():
    long_channel = NETLIST.read_text().replace("w=0.5 l=0.15", "w=0.5 l=5")
    with pytest.raises(DeckError, match="sky130_fd_pr__nfet_01v8 with l = 5 and w = 0.5 fits no bin"):
        deck.trim_fet_models(SMALL.read_text(), [long_channel])


def test_an_unclosed_family_fails():
    with pytest.raises(DeckError, match="ends inside"):
        deck.trim_fet_models(SMALL.read_text().rsplit(".ends", 1)[0], [NETLIST.read_text()])


# HEADER COPY

def header_with(folder, fet_line):
    (folder / "params.spice").write_text(".param sw_vth0 = 0\n")
    (folder / "kit").mkdir()
    (folder / "kit" / deck.FET_MODELS).write_text(SMALL.read_text())
    header = folder / "corner" / "header.spice"
    header.parent.mkdir()
    header.write_text(f"* tt\n.include ../params.spice\n{fet_line}\n.temp 27\n.param vdd=1.8\n")
    return header


def test_header_copy_swaps_only_the_fet_include(tmp_path):
    header = header_with(tmp_path, f".include {tmp_path / 'kit' / deck.FET_MODELS}")
    copy = deck.trimmed_header(header, [NETLIST], tmp_path / "run")
    assert copy.read_text().splitlines() == [
        "* tt", f".include {tmp_path / 'params.spice'}", f".include {tmp_path / 'run' / deck.FET_MODELS}",
        ".temp 27", ".param vdd=1.8"]
    assert kept_models((tmp_path / "run" / deck.FET_MODELS).read_text())[0] == "nshort_model.2"


def test_deck_text_counts_with_the_netlists(tmp_path):
    header = header_with(tmp_path, f".include {tmp_path / 'kit' / deck.FET_MODELS}")
    extra = "XMl q load 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15\n"
    deck.trimmed_header(header, [NETLIST], tmp_path / "run", texts=[extra])
    assert "nshort_model.4" in kept_models((tmp_path / "run" / deck.FET_MODELS).read_text())


def test_header_without_the_fet_include_fails(tmp_path):
    header = header_with(tmp_path, "* no FET models")
    with pytest.raises(DeckError, match="0 includes of models_fet.spice"):
        deck.trimmed_header(header, [NETLIST], tmp_path / "run")


def test_header_whose_fet_models_are_missing_fails(tmp_path):
    header = header_with(tmp_path, f".include {tmp_path / 'gone' / deck.FET_MODELS}")
    with pytest.raises(DeckError, match="is missing"):
        deck.trimmed_header(header, [NETLIST], tmp_path / "run")


def test_a_missing_netlist_fails(tmp_path):
    header = header_with(tmp_path, f".include {tmp_path / 'kit' / deck.FET_MODELS}")
    with pytest.raises(DeckError, match="is missing"):
        deck.trimmed_header(header, [tmp_path / "no_cells.spice"], tmp_path / "run")


# KIT

KIT_HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/corners/tt.spice
.temp 27
"""
INVERTER = """.subckt inverter a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inverter
"""


def operating_point(folder, header, extra=""):
    deck_path = folder / "op.sp"
    deck_path.write_text(f"inverter at its trip point\n.include {header}\n.include {folder / 'cells.spice'}\n"
                         f"vdd vdd 0 1.8\nvin a 0 0.8\nx1 a y vdd 0 inverter\n{extra}"
                         ".control\nop\nprint v(y)\n.endc\n.end\n")
    return subprocess.run([NGSPICE, "-b", deck_path.name], cwd=folder, capture_output=True, text=True, timeout=120)


def test_kit_copy_gives_the_same_operating_point_and_refuses_an_unseen_size(tmp_path):
    if not (KIT / "continuous" / deck.FET_MODELS).is_file():
        pytest.fail(f"the kit's {deck.FET_MODELS} is not under {KIT}")
    (tmp_path / "cells.spice").write_text(INVERTER)
    header = tmp_path / "header.spice"
    header.write_text(KIT_HEADER.format(kit=KIT))
    copy = deck.trimmed_header(header, [tmp_path / "cells.spice"], tmp_path / "trimmed")

    full, trimmed = operating_point(tmp_path, header), operating_point(tmp_path, copy)
    assert full.returncode == 0 and trimmed.returncode == 0
    printed = [re.search(r"^v\(y\) = (\S+)$", run.stdout, re.M) for run in (full, trimmed)]
    assert printed[0] and printed[1] and printed[0].group(1) == printed[1].group(1)

    unseen = operating_point(tmp_path, copy, "XMx y a 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15\n")
    assert unseen.returncode != 0
    assert "could not find a valid modelname" in unseen.stdout + unseen.stderr
