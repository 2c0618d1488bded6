#!/bin/sh
# ============================================================================
# klayout_failing.sh  Fake KLayout that exits with an error
# ============================================================================
echo "ERROR: the layout could not be written" >&2
exit 1
