"""Test set-up."""

import os

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
