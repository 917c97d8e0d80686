"""Write the logic bench's repair cases of the 16-bit lane, tests/cases/logic16_*.json.

    python3 tests/cases/gen_logic16_cases.py

Each case names this file as its "generator" and is named by what it breaks (celsi.logic_bench.load_case16
reads them; docs/repair.md lists them): the two bytes of celsi16_logic on the 16-bit lane's draw of the
link model (celsi.model, each lane's offset and skew drawn with the case's fixed seed), with per byte its
dead lanes ({lane: "open"}: the lane's microbump open; {lane: "short"}: lane's microbump shorted to lane +
1's) and optionally a forced map (REPAIR written with FORCE before the training) or a second training
with no reset between:
  logic16_dead_b<B>_lane<K>    one open lane K (0..8; 8 the spare) in byte B, the other byte clean (18)
  logic16_two_dead_b0_short_lane3_4   byte 0's lanes 3 and 4 shorted (two neighbouring data lanes)
  logic16_two_dead_b1_open_lanes1_6   byte 1's lanes 1 and 6 open (two opens apart)
  logic16_forced_map           no dead lane; byte 0 forced to map 5, byte 1 to MAP_SET 12 (read as none)
  logic16_retrain_repair       byte 0's lane 2 and byte 1's lane 6 open, trained twice (no reset between)
Rerunning it rewrites every file the same.
"""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/gen_logic16_cases.py"
FIRST_SEED = 16001            # the cases' seeds, in the order below


def cases():
    out = []
    for byte in range(2):
        for lane in range(9):
            dead = [{}, {}]
            dead[byte] = {str(lane): "open"}
            what = "the spare (lane 8)" if lane == 8 else f"data lane {lane}"
            ends = ("map none and spare dead (no data lane to map out; the eight data lanes carry the data "
                    "bits as without a spare)") if lane == 8 else \
                f"map {lane} and repaired (data bits {lane}..7 on lanes {lane + 1}..8 through the steering)"
            out.append({"name": f"logic16_dead_b{byte}_lane{lane}", "class": "one_dead", "dead": dead,
                        "about": f"byte {byte}'s {what} open (its microbump open: the receiver sees VTT through "
                                 f"its termination), byte {1 - byte} clean: byte {byte} ends with {ends}, no "
                                 "repair error; both bytes trained, every data bit error-free through the "
                                 "steering, mission words through"})
    out.append({"name": "logic16_two_dead_b0_short_lane3_4", "class": "two_dead",
                "dead": [{"3": "short"}, {}],
                "about": "byte 0's data lanes 3 and 4 shorted (their microbumps bridged: both receivers see "
                         "the mean of the two pads), byte 1 clean: byte 0 ends in repair error with map none; "
                         "byte 1 trained and error-free"})
    out.append({"name": "logic16_two_dead_b1_open_lanes1_6", "class": "two_dead",
                "dead": [{}, {"1": "open", "6": "open"}],
                "about": "byte 1's data lanes 1 and 6 open (two opens apart), byte 0 clean: byte 1 ends in "
                         "repair error with map none; byte 0 trained and error-free"})
    out.append({"name": "logic16_forced_map", "class": "forced", "dead": [{}, {}], "force_maps": [5, 12],
                "about": "no dead lane; REPAIR written with FORCE before the training, byte 0's MAP_SET 5 "
                         "(data lane 5 mapped out, the retest made) and byte 1's 12 (read as none): byte 0 "
                         "ends with map 5, byte 1 with map none, no repair error, every data bit "
                         "error-free through the steering"})
    out.append({"name": "logic16_retrain_repair", "class": "retrain", "dead": [{"2": "open"}, {"6": "open"}],
                "retrain": True,
                "about": "byte 0's data lane 2 and byte 1's data lane 6 open, trained twice with no reset "
                         "between (the second training starts from map none, unsteered): both trainings of "
                         "each byte end with the same map (2 and 6), flags and codes"})
    for k, case in enumerate(out):
        case["seed"] = FIRST_SEED + k
    return out


def write():
    for case in cases():
        doc = {"name": case["name"], "about": case["about"], "kind": "repair", "generator": GENERATOR,
               "class": case["class"], "seed": case["seed"], "dead": case["dead"]}
        if "force_maps" in case:
            doc["force_maps"] = case["force_maps"]
        if case.get("retrain"):
            doc["retrain"] = True
        (HERE / f"{case['name']}.json").write_text(json.dumps(doc, indent=1) + "\n")


if __name__ == "__main__":
    write()
