#!/usr/bin/env bash
# Ablation of the landing gate (issue 6): for each check, a copy of the repository with that
# check removed, then the planted-fault test that check must catch. Every line must read
# "fault let through": the fault is caught by that check and by no other.
# Usage: bash tests/ablation/run.sh [OUT]   (one fault test per case; not part of CI)
set -uo pipefail
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
OUT="${1:-$ROOT/build/ablation}"
rm -rf "$OUT" && mkdir -p "$OUT"

# name | file | sed expression that removes the check | test that must now fail
CASES=(
"lvs_property|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = verdict.startswith(\"Circuits match uniquely\")/|tests/test_block_signoff.py::test_planted_mis_sized_key_device_is_a_property_error"
"lvs_short|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_block_signoff.py::test_planted_short_between_two_nets_fails_lvs"
"lvs_open|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_block_signoff.py::test_planted_open_trunk_fails_lvs"
"lvs_dnwell|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_modes_layout.py::test_planted_fault_dnwell_omitted_fails_lvs"
"label_cap|tests/test_block_signoff.py|s/^CZ_MIN_FF = 100/CZ_MIN_FF = 0/|tests/test_block_signoff.py::test_planted_fault_unlabelled_nets_lose_their_capacitance"
"drc_magic|filtertune/signoff.py|s/    return max(count, len(msgs)), msgs/    return 0, []/|tests/test_block_signoff.py::test_planted_met2_spacing_below_rule_both_decks"
"drc_klayout|filtertune/signoff.py|s/    return _lyrdb_items(report)/    return 0, []/|tests/test_block_signoff.py::test_planted_met2_spacing_below_rule_both_decks"
"rows_f0_max_vm_hp_gain|spec/datasheet.yaml|/^  f0_max:/,/spec:/s/spec: .*/spec: {}/;/^  vm_hp_gain:/,/spec:/s/spec: .*/spec: {}/|tests/test_filter_benches.py::test_planted_fault_half_ota_pair_fails"
"row_slave_master_mc|spec/datasheet.yaml|/^  slave_master_mc:/,/spec:/s/spec: .*/spec: {}/|tests/test_mc.py::test_planted_fault_missized_slave_ota_fails_mc_row"
"row_slave_master_error|spec/datasheet.yaml|/^  slave_master_error:/,/spec:/s/spec: .*/spec: {}/|tests/test_pll_loop.py::test_planted_slave_ota_fault_fails_slave_master_error"
"row_cp_mismatch|spec/datasheet.yaml|/^  cp_mismatch:/,/spec:/s/spec: .*/spec: {}/|tests/test_pll_loop.py::test_planted_cp_mirror_fault_fails_cp_mismatch"
)
for c in "${CASES[@]}"; do
  IFS='|' read -r name file expr test <<<"$c"
  w="$OUT/$name"
  git -C "$ROOT" worktree add -q --detach "$w" HEAD
  [ -d "$ROOT/build/gate" ] && mkdir -p "$w/build" && cp -r "$ROOT/build/gate" "$w/build/"
  before=$(md5sum "$w/$file")
  sed -i "$expr" "$w/$file"
  if [ "$before" = "$(md5sum "$w/$file")" ]; then
    echo "$name: ABLATION DID NOT APPLY ($file)"; continue
  fi
  if (cd "$w" && PYTHONPATH="$w" python3 -m pytest -q -p no:cacheprovider "$test" > "$OUT/$name.log" 2>&1); then
    echo "$name: fault still caught (another check caught it)"
  else
    echo "$name: fault let through"
  fi
  git -C "$ROOT" worktree remove --force "$w"
done
