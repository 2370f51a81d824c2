"""Run a small fixed list of bw_inv_1 arc tasks in the pool and print their measured values as JSON.

Used by the concurrency tests: two copies start at once on one empty cache.
Usage: python small_tasks.py <netlist> <workers>
"""
import json
import sys
from pathlib import Path

from benchwire.cells import BW_INV_1
from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import arc_tasks
from benchwire.characterize.tasks import run_tasks
from benchwire.kit import load_kit

netlist, workers = Path(sys.argv[1]), int(sys.argv[2])
_, cond = conditions(load_kit("sky130A"))
tasks = arc_tasks(BW_INV_1, BW_INV_1.arcs[0], netlist, [20e-12, 200e-12], [2e-15, 20e-15], cond)
points = run_tasks(tasks, workers)
print(json.dumps([[p.task.name, p.delay, p.transition] for p in points]))
