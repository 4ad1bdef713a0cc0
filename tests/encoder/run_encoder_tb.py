"""Builds and runs the cocotb bench of the encoder in Icarus; prints its figures only if it ran through."""
import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def fail(text, log=None):
    if log is not None and log.is_file():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
    sys.exit(f"encoder_tb: {text}")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder_tb").resolve() / "cocotb"
    out.mkdir(parents=True, exist_ok=True)
    result_file = out / "result.json"
    result_file.unlink(missing_ok=True)
    log = out / "sim.log"

    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "pacel_encoder.sv"], hdl_toplevel="pacel_encoder",
                     build_dir=out, timescale=("1ns", "1ps"), always=True, build_args=["-g2012"],
                     log_file=out / "build.log")
        xml = runner.test(test_module="encoder_tb", hdl_toplevel="pacel_encoder", build_dir=out,
                          test_dir=out, seed=1, timescale=("1ns", "1ps"), log_file=log,
                          extra_env={"ENCODER_TB_RESULT": str(result_file),
                                     "PYTHONPATH": os.pathsep.join(filter(None, [str(HERE), os.environ.get("PYTHONPATH")]))})
        tests, failed = get_results(xml)
    except Exception as err:                       # no simulator, a build error, no results file
        fail(f"the simulation did not run ({err})", out / "build.log" if not log.is_file() else log)
    if tests != 1 or failed:
        fail(f"{failed} of {tests} cocotb tests did not run through", log)
    if not result_file.is_file():
        fail("the bench wrote no result", log)

    result = json.loads(result_file.read_text())
    print(f"clocks run: {result['clocks']}", file=sys.stderr)
    for check, count in result["by_check"].items():
        print(f"failed {check} checks: {count}", file=sys.stderr)
    for check, text in result["first"].items():
        print(f"first {check} failure: {text}", file=sys.stderr)
    for name, (seg1, seg2) in result["slopes"].items():
        print(f"{name}: segment A {seg1:.2f} dB/dec, segment B {seg2:.2f} dB/dec", file=sys.stderr)
    for name, (seg1, seg2) in result["element_slopes"].items():
        print(f"{name}: element mismatch, segment A {seg1:.2f} dB/dec, segment B {seg2:.2f} dB/dec", file=sys.stderr)
    print(f"failures = {result['failures']}")
    print(f"seg1_slope_db_dec = {result['seg1_slope_db_dec']:.3f}")
    print(f"seg2_slope_db_dec = {result['seg2_slope_db_dec']:.3f}")
    print(f"seg1_element_slope_db_dec = {result['seg1_element_slope_db_dec']:.3f}")
    print(f"seg2_element_slope_db_dec = {result['seg2_element_slope_db_dec']:.3f}")


if __name__ == "__main__":
    main()
