#!/bin/sh
# ============================================================================
# klayout_counting.sh  Logs each KLayout start, then runs KLayout
# ============================================================================
echo "$*" >> "$KRISTALCELLS_KLAYOUT_LOG"
exec klayout "$@"
