# Work spread over the usable cores

import os
from concurrent.futures import ProcessPoolExecutor


def usable_cores():
    return len(os.sched_getaffinity(0))


def mapped(function, items):
    """function over items, in their order, in as many processes as there are usable cores and items. The results
    are those of a plain loop, so a figure never depends on the core count."""
    items = list(items)
    workers = min(usable_cores(), len(items))
    if workers < 2:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))
