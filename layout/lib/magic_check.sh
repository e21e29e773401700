# Sourced by the layout checks in layout/, which set check, cell and limit
# and pass their own arguments to Magic as CHECK_* variables.

fail() {
    echo "$check $cell: FAIL $*"
    exit 1
}

# arguments go to Magic through the environment, so they must not need quoting
check_names() {
    local word
    for word in "$@"; do
        [[ $word =~ ^[][A-Za-z0-9_.-]+$ ]] || fail "bad name '$word'"
    done
}

# run_magic: the check's batch procedure in a fresh Magic, then its figure
# lines and verdict; exits with the check's status.  The verdict is taken
# from its marked line, so a script error that Magic swallows never reads as
# a pass.
run_magic() {
    command -v magic >/dev/null || fail "magic is not on PATH"
    [[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
    local rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    [[ -f $rcfile ]] || fail "no Magic startup file under \$PDK_ROOT"

    local library
    library=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/$check.tcl
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    cat > "$work/run.tcl" <<'END'
if {[catch {source $env(CHECK_LIBRARY)} message]} {
    puts "$env(CHECK_NAME) verdict: $env(CHECK_NAME) $env(CHECK_CELL): FAIL cannot load [file tail $env(CHECK_LIBRARY)]: $message"
    exit 1
}
$env(CHECK_NAME)::batch
END

    CHECK_NAME=$check CHECK_CELL=$cell CHECK_LIBRARY=$library \
        timeout "$limit" magic -dnull -noconsole -rcfile "$rcfile" "$work/run.tcl" \
        < /dev/null > "$work/log" 2>&1
    local status=$?

    if (( status == 124 )); then
        fail "Magic timed out after $limit s"
    fi
    local verdicts verdict
    verdicts=$(grep -c "^$check verdict: " "$work/log")
    if (( verdicts != 1 )); then
        tail -n 20 "$work/log" >&2
        fail "Magic gave $verdicts verdicts (exit status $status)"
    fi
    sed -n "s/^$check figure: /$check /p" "$work/log"
    verdict=$(sed -n "s/^$check verdict: //p" "$work/log")
    if [[ $verdict == "$check $cell: pass" ]]; then
        (( status == 0 )) || fail "Magic exited with status $status after a pass"
        echo "$verdict"
        exit 0
    fi
    [[ $verdict == "$check $cell: FAIL "* ]] || fail "unexpected verdict '$verdict'"
    echo "$verdict"
    exit 1
}
