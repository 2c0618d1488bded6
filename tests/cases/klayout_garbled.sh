#!/bin/sh
# ============================================================================
# klayout_garbled.sh  Fake KLayout that exits cleanly and draws nothing
# ============================================================================
printf '\001\002 %%%% 0x7f3a garbled @@@\n'
exit 0
