"""A planted parallel driver for the write audit (tests/test_runfolders.py; never collected by `make test`):
two jobs in spawn processes, each writing a file and running a tool in a working folder, either each in its
own folder (`apart`) or both into one (`shared`: one file and one tool folder written by both jobs). Run it
with the working folder at the root: both jobs' cwd is the same folder."""
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path


def job(args):
    root, k, mode = args
    own = Path(root) / ("shared" if mode == "shared" else f"job{k}")
    own.mkdir(parents=True, exist_ok=True)
    (own / "out.txt").write_text(f"job {k}\n")
    scratch = Path(root) / f"scratch{k}"   # each job's; removed by shutil.rmtree, which unlinks by folder fd
    scratch.mkdir(exist_ok=True)
    (scratch / "x.txt").write_text("x\n")
    shutil.rmtree(scratch)
    tool = own / "tool"
    tool.mkdir(exist_ok=True)
    subprocess.run(["true"], cwd=tool, check=True)
    return k


if __name__ == "__main__":
    root, mode = sys.argv[1], sys.argv[2]
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn"), max_tasks_per_child=1) as ex:
        print(sorted(ex.map(job, [(root, 0, mode), (root, 1, mode)])))
    (Path(root) / "summary.txt").write_text("done\n")     # the driver's own file, after the jobs
