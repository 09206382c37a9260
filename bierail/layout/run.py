# Layout generator inside KLayout

import importlib
import sys

# KLayout hands the -rd options to the script as globals.
settings = {key: globals()[key] for key in ("root", "generator", "cell", "netlist", "gds")}
sys.path.insert(0, settings["root"])
module = importlib.import_module(f"bierail.layout.{settings['generator']}")
module.build(settings["netlist"], settings["gds"], settings["cell"])
