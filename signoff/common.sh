# Shared shell helpers for the sign-off run scripts (sourced, not run).
# Every run script writes its report atomically (FILE.tmp, then mv) so that a crash never
# leaves a stale or half-written report that a later verdict could read as clean.
# A report ends with one line:  VERDICT clean <summary>   or   VERDICT errors <summary>.
# A tool that did not run properly is no verdict at all: the script exits 2 and writes no report.
set -u
SO_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
export PDK_ROOT PDK
MAGICRC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
KIT=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd
die() { echo "signoff: $*" >&2; exit 2; }
now_ms() { date +%s%3N; }
run_magic() {  # run_magic SCRIPT LOG : batch Magic with the kit's rc file
    magic -dnull -noconsole -rcfile "$MAGICRC" "$1" </dev/null >"$2" 2>&1
}
