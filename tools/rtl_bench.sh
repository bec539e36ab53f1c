#!/usr/bin/env bash
set -e
cd "$(dirname "$0")/.."

output=$(make -s rtl-test)
line=$(printf '%s\n' "$output" | grep -E '^failures = [0-9]+$' | tail -n 1)
if [ -z "$line" ]; then
  echo "rtl-test printed no failures line" >&2
  exit 1
fi
echo "$line"
