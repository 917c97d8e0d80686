"""Tests of the receive path's e1 on clk125 (rtl/rx_8to16.sv with E1_CLK125 = 1, rtl/rx_cdc_fifo.sv's
rd_mid): the cocotb unit tests of benches/cocotb/test_rx_units.py in Icarus, built as tests/test_logic.py
builds its unit tests; pair_same on rx_pair, a harness that this file writes into the test's folder (the
crossing into the stage both ways), at BITS = 8 and 9."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COCOTB = ROOT / "benches" / "cocotb"

from celsi import training   # noqa: E402

# one crossing into two 8:16 stages on the same slips and repair selects: e1 on clk125 (word_new) and on
# clk250 (word_old)
RX_PAIR = """`timescale 1ns / 1ps
`default_nettype none
module rx_pair #(
    parameter int BITS = 8
) (
    input  wire logic               wclk,
    input  wire logic               wrst,
    input  wire logic [8*BITS-1:0]  din,
    input  wire logic               clk250,
    input  wire logic               clk125,
    input  wire logic               rrst,
    input  wire logic               rst125,
    input  wire logic [4*BITS-1:0]  slip,
    input  wire logic [BITS-1:0]    st_un,
    input  wire logic [BITS-1:0]    st_dn,
    output logic                    started,
    output logic      [16*BITS-1:0] word_new,
    output logic      [16*BITS-1:0] word_old
);
    logic [8*BITS-1:0] rd_data, rd_word, rd_mid;
    logic              stall;
    rx_cdc_fifo #(.BITS(BITS)) u_fifo (
        .wclk(wclk), .wrst(wrst), .din(din), .clk250(clk250), .clk125(clk125), .rrst(rrst),
        .rd_data(rd_data), .rd_word(rd_word), .rd_mid(rd_mid), .started(started), .stall(stall));
    rx_8to16 #(.BITS(BITS), .E1_CLK125(1'b1)) u_new (
        .clk250(clk250), .clk125(clk125), .rst125(rst125), .rd(rd_data), .rd_w(rd_word), .rd_mid(rd_mid),
        .slip(slip), .st_un(st_un), .st_dn(st_dn), .word(word_new));
    rx_8to16 #(.BITS(BITS), .E1_CLK125(1'b0)) u_old (
        .clk250(clk250), .clk125(clk125), .rst125(rst125), .rd(rd_data), .rd_w(rd_word), .rd_mid(rd_mid),
        .slip(slip), .st_un(st_un), .st_dn(st_dn), .word(word_old));
endmodule
`default_nettype wire
"""


def run_unit(tmp_path, toplevel, sources, testcase, parameters, harness=None, bits=8):
    """Build `toplevel` from `sources` (rtl/ file names) and, where given, the harness text (written into
    tmp_path) in Icarus with `parameters`, and run one test of test_rx_units."""
    from cocotb_tools.runner import get_runner
    if str(COCOTB) not in sys.path:
        sys.path.insert(0, str(COCOTB))
    files = [ROOT / "rtl" / s for s in sources]
    if harness is not None:
        path = tmp_path / f"{toplevel}.sv"
        path.write_text(harness)
        files.append(path)
    runner = get_runner("icarus")
    runner.build(sources=files, hdl_toplevel=toplevel, build_args=["-g2012"], parameters=parameters,
                 build_dir=tmp_path / "sim_build", always=True)
    xml = runner.test(hdl_toplevel=toplevel, test_module="test_rx_units", testcase=testcase,
                      build_dir=tmp_path / "sim_build", test_dir=tmp_path, extra_env={"RX_BITS": str(bits)})
    failed = training._failed_tests(xml)
    assert not failed, f"{testcase} failed; see {tmp_path}"


@pytest.mark.parametrize("bits", [8, 9])
def test_receive_slip_known_answer_with_e1_on_clk125(tmp_path, bits):
    run_unit(tmp_path, "rx_8to16", ["rx_8to16.sv"], "rx_slip_mid", {"BITS": bits, "E1_CLK125": 1}, bits=bits)


def test_crossing_gives_the_middle_edges_entry_at_every_phase(tmp_path):
    run_unit(tmp_path, "rx_cdc_fifo", ["rx_cdc_fifo.sv", "reset_sync.sv"], "mid_phase", {})


@pytest.mark.parametrize("bits", [8, 9])
def test_e1_on_clk125_gives_the_same_words_at_every_phase(tmp_path, bits):
    run_unit(tmp_path, "rx_pair", ["rx_cdc_fifo.sv", "reset_sync.sv", "rx_8to16.sv"], "pair_same",
             {"BITS": bits}, harness=RX_PAIR, bits=bits)
