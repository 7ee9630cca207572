import sys
from concurrent.futures import ThreadPoolExecutor

from . import model, p1db
from .errors import MeasurementError


def compare(model_figures, transistor_figures):
    """The model's OP1dB and peak Vce against the transistors'. The OP1dB error is a magnitude; the Vce error keeps
    its sign, positive where the model reads higher."""
    for name in ("op1db_dbm", "vce_peak_v"):
        for side, found in (("model", model_figures), ("transistor", transistor_figures)):
            if name not in found:
                raise MeasurementError(f"the {side} sweep gave no {name}")
    return {
        "op1db_model_dbm": model_figures["op1db_dbm"],
        "op1db_transistor_dbm": transistor_figures["op1db_dbm"],
        "op1db_error_db": abs(model_figures["op1db_dbm"] - transistor_figures["op1db_dbm"]),
        "vce_peak_model_v": model_figures["vce_peak_v"],
        "vce_peak_transistor_v": transistor_figures["vce_peak_v"],
        "vce_peak_error_v": model_figures["vce_peak_v"] - transistor_figures["vce_peak_v"],
    }


def main():
    try:
        vdd, header, netlist, folder, root, osdi = model.setting()
        folder = folder / "agreement"

        # ONE TRIM SEARCH FOR BOTH
        chain = model.search(folder / "model", header, netlist, root)

        # MODEL BESIDE THE SIX-LEVEL TRANSISTOR SWEEP
        # The model's own jobs get a pool of their own, so that they never wait behind the transistor levels.
        with ThreadPoolExecutor(max_workers=1) as side, ThreadPoolExecutor(max_workers=p1db.JOBS) as pool, \
                ThreadPoolExecutor(max_workers=model.JOBS) as model_pool:
            built = side.submit(model.build, model_pool, folder / "model", header, netlist, root, osdi, vdd, chain)
            swept, cpu = p1db.sweeps(pool, folder / "p1db", [chain.code], vdd, header, netlist, root, high=False)
            *_, model_figures = built.result()
        transistor_figures = p1db.figures(swept[chain.code], high=False)
        print(f"transistor levels: cpu {cpu:.0f} s", file=sys.stderr)

        found = {
            "trim_code": float(chain.code),
            "search_temp_c": chain.temp_c,
            "search_vdd_v": chain.vdd_v,
            **compare(model_figures, transistor_figures),
        }
        for name, value in found.items():
            print(f"{name} = {value:.4f}")
        print(f"cpu of this corner: {model.children_cpu():.0f} s", file=sys.stderr)
    except MeasurementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
