# Registers etchsizer's PCell library in a running KLayout (GUI or batch):
#   klayout -rm klayout/etchsizer_pcells.py        (then Libraries -> etchsizer in the GUI)
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from etchsizer.tech import pcells  # noqa: E402

pcells.library()
