#!/bin/sh
set -u

# SUPPORTED MINOR VERSIONS
# Hdl21 7.0.0, its kit packages and vlsirtools 7.0.0 declare Python below 3.13. NumPy 2.4, SciPy 1.17
# and the project's own tomllib need 3.11 or later.
lowest=11
highest=12
needed="Python 3.$lowest or 3.$highest"
newline='
'

# The version is read from --version, which every Python answers (Python 2 on stderr).
minor_of() {
    report=$("$1" --version 2>&1) || return 1
    case $report in
        "Python 3."[0-9]*) ;;
        *) return 1 ;;
    esac
    minor=${report#Python 3.}
    minor=${minor%%[!0-9]*}
    printf '%s\n' "$minor"
}

fits() {
    minor=$(minor_of "$1") || return 1
    [ "$minor" -ge "$lowest" ] && [ "$minor" -le "$highest" ]
}

describe() {
    if ! command -v "$1" >/dev/null 2>&1; then
        echo "  $1: not found"
    elif report=$("$1" --version 2>&1); then
        echo "  $1: ${report%%"$newline"*}"
    else
        echo "  $1: does not run"
    fi
}

# CHOSEN INTERPRETER
# An unfit PYTHON_FOR_VENV stops the build instead of falling back to the search, because the user
# asked for that interpreter.
if [ -n "${PYTHON_FOR_VENV:-}" ]; then
    if command -v "$PYTHON_FOR_VENV" >/dev/null 2>&1 && fits "$PYTHON_FOR_VENV"; then
        command -v "$PYTHON_FOR_VENV"
        exit 0
    fi
    {
        echo "find_python.sh: PYTHON_FOR_VENV does not name $needed:"
        describe "$PYTHON_FOR_VENV"
    } >&2
    exit 1
fi

# SEARCH ON PATH
candidates="python3.$highest python3.$lowest python3"
for candidate in $candidates; do
    if command -v "$candidate" >/dev/null 2>&1 && fits "$candidate"; then
        command -v "$candidate"
        exit 0
    fi
done

{
    echo "find_python.sh: the venv needs $needed, and none was found on PATH:"
    for candidate in $candidates; do
        describe "$candidate"
    done
    echo "Install one, or name it with: make venv PYTHON_FOR_VENV=/path/to/python3.$highest"
} >&2
exit 1
