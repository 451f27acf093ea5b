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
"lvs_property_just_past|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = verdict.startswith(\"Circuits match uniquely\")/|tests/test_damages.py::test_planted_w_just_past[eff1-narrow]"
"lvs_short|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_damages.py::test_planted_short[eff1]"
"lvs_open|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_damages.py::test_planted_open[eff1]"
"lvs_pins|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_block_signoff.py::test_planted_pin_swap_fails_lvs[pair0]"
"lvs_dnwell|filtertune/signoff.py|s/ok = verdict.startswith(\"Circuits match uniquely\") and not prop/ok = True/|tests/test_modes_layout.py::test_planted_fault_dnwell_omitted_fails_lvs"
"label_cap|spec/datasheet.yaml|/^  cz_cap:/,/spec:/s/spec: .*/spec: {minimum: {value: 0, fail: true}}/|tests/test_block_signoff.py::test_planted_fault_unlabelled_nets_lose_their_capacitance"
"drc_magic|filtertune/signoff.py|s/    return max(count, len(msgs)), msgs/    return 0, []/|tests/test_damages.py::test_planted_spacing_cut[eff1]"
"drc_klayout|filtertune/signoff.py|s/    return _lyrdb_items(report, top)/    return 0, []/|tests/test_damages.py::test_planted_spacing_cut[eff1]"
"drc_gate_magic|filtertune/signoff_flow.py|s/\"drc_magic\": spec.passes(\"gates\", \"drc_magic\", n_magic)/\"drc_magic\": True/|tests/test_layout_devices.py::test_just_past_drc_one_violation_fails_on_each_deck[135-counts1]"
"drc_gate_klayout|filtertune/signoff_flow.py|s/\"drc_klayout\": spec.passes(\"gates\", \"drc_klayout\", n_klayout)/\"drc_klayout\": True/|tests/test_layout_devices.py::test_just_past_drc_one_violation_fails_on_each_deck[135-counts1]"
"lock_band|filtertune/pll/loop_bench.py|s/    if bad\[-1\]:/    if False:/|tests/test_pll_loop.py::test_lock_criterion_just_past_its_band[1]"
"row_f0_max|spec/datasheet.yaml|/^  f0_max:/,/spec:/s/spec: .*/spec: {}/|tests/test_filter_benches.py::test_planted_fault_half_ota_pair_fails"
"row_slave_master_mc|spec/datasheet.yaml|/^  slave_master_mc:/,/spec:/s/spec: .*/spec: {}/|tests/test_mc.py::test_planted_fault_missized_slave_ota_fails_mc_row"
"row_slave_master_error|spec/datasheet.yaml|/^  slave_master_error:/,/spec:/s/spec: .*/spec: {}/|tests/test_pll_loop.py::test_planted_slave_ota_fault_fails_slave_master_error"
"row_cp_mismatch|spec/datasheet.yaml|/^  cp_mismatch:/,/spec:/s/spec: .*/spec: {}/|tests/test_pll_loop.py::test_planted_cp_mirror_fault_fails_cp_mismatch"
)
bad=0
for c in "${CASES[@]}"; do
  IFS='|' read -r name file expr test <<<"$c"
  w="$OUT/$name"
  git -C "$ROOT" worktree add -q --detach "$w" HEAD
  before=$(md5sum "$w/$file")
  sed -i "$expr" "$w/$file"
  if [ "$before" = "$(md5sum "$w/$file")" ]; then
    # a removal that did not apply removed nothing: never a fault let through
    echo "$name: ABLATION DID NOT APPLY ($file)"; bad=1
    git -C "$ROOT" worktree remove --force "$w"; continue
  fi
  # CI=true: a missing tool fails the test instead of skipping it, so a skip never reads
  # as a fault let through
  (cd "$w" && PYTHONPATH="$w" CI=true python3 -m pytest -q -rs -p no:cacheprovider "$test" \
     > "$OUT/$name.log" 2>&1)
  rc=$?
  if [ $rc -eq 0 ]; then
    echo "$name: fault still caught (another check caught it)"; bad=1
  elif grep -qE "^(FAILED|ERROR) " "$OUT/$name.log" && ! grep -q "missing under CI=true" "$OUT/$name.log"; then
    echo "$name: fault let through"
  else
    echo "$name: NOT RUN (exit $rc, see $OUT/$name.log)"; bad=1
  fi
  git -C "$ROOT" worktree remove --force "$w"
done
exit $bad
