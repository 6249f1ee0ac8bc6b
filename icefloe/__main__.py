# ------------------------------------------------------------------
# __main__.py  entry for python -m icefloe
# ------------------------------------------------------------------
from icefloe.cli import main

raise SystemExit(main())
