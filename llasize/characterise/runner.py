"""Deck runs on a Dask cluster."""

import os
from pathlib import Path

from llasize import LlasizeError
from llasize.characterise.plan import CharacteriseError
from llasize.spice import read_wrdata, run_deck

SCHEDULER_VARIABLE = "LLASIZE_SCHEDULER"


def run_task(task, folder, kit):
    """Run one deck in its own folder and return its figures and data files as rows of floats."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the data files of an earlier run, because the decks append to them
    for name in task.outputs:
        (folder / name).unlink(missing_ok=True)

    figures = run_deck(task.deck, folder, kit=kit, expect=task.expect, name=task.key)
    data = {name: read_wrdata(folder / name, columns, f"deck {task.key}") for name, columns in task.outputs.items()}
    return {"figures": figures, "data": data}


def progress_bar(done, total, key, width=30):
    filled = round(width * done / total)
    return f"  [{'#' * filled}{'.' * (width - filled)}] {done}/{total} decks done ({key})"


def run_serial(tasks, root, kit):
    """Run the decks one after another in this process."""
    results = {}
    for number, task in enumerate(tasks, 1):
        results[task.key] = run_task(task, Path(root) / task.key, kit)
        print(progress_bar(number, len(tasks), task.key), flush=True)
    return results


def run_tasks(tasks, root, kit, jobs):
    """Run independent decks on a Dask cluster, one worker thread per deck, and return their results by key.

    LLASIZE_SCHEDULER names the scheduler of a cluster that already runs; otherwise a local cluster with
    jobs workers is started for the call. The run folders must then be on a file system that every worker
    sees.
    """
    keys = [task.key for task in tasks]
    if len(set(keys)) != len(keys):
        raise CharacteriseError("two decks share one run folder")
    if jobs < 1:
        raise CharacteriseError(f"--jobs must be at least 1, not {jobs}")
    try:
        from distributed import Client, LocalCluster, as_completed
    except ModuleNotFoundError:
        raise CharacteriseError("the Dask distributed package is not installed (make setup installs it)") from None

    # Start the local cluster in this process, because every deck runs ngspice in a process of its own
    address = os.environ.get(SCHEDULER_VARIABLE, "").strip()
    cluster = None
    if address:
        print(f"characterise: {len(tasks)} decks on the scheduler at {address}", flush=True)
        client = Client(address)
    else:
        print(f"characterise: {len(tasks)} decks on a local cluster of {jobs} workers", flush=True)
        cluster = LocalCluster(n_workers=jobs, threads_per_worker=1, processes=False, dashboard_address=None)
        client = Client(cluster)

    # Run the decks with a progress bar
    try:
        root = Path(root).resolve()
        futures = [client.submit(run_task, task, str(root / task.key), kit, key=task.key, pure=False) for task in tasks]
        for done, future in enumerate(as_completed(futures), 1):
            print(progress_bar(done, len(futures), future.key), flush=True)
        failed = [future for future in futures if future.status != "finished"]
        if failed:
            errors = [str(future.exception()) for future in failed[:3]]
            raise CharacteriseError(f"{len(failed)} of {len(tasks)} decks failed: " + " | ".join(errors))
        results = dict(zip(keys, client.gather(futures)))
    except LlasizeError:
        raise
    except Exception as error:
        raise CharacteriseError(f"the Dask cluster failed: {type(error).__name__}: {error}") from None
    finally:
        client.close()
        if cluster is not None:
            cluster.close()
    return results
