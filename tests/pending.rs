use std::path::{Path, PathBuf};
use std::process::Command;

fn check(list: &Path) -> i32 {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let status = Command::new("bash")
        .arg(root.join("signoff/check_pending.sh"))
        .arg(list)
        .status()
        .expect("bash must run signoff/check_pending.sh");
    status.code().expect("the check must exit with a code")
}

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending").join(name)
}

#[test]
fn project_pending_list_holds_no_accuracy_gate() {
    assert_eq!(check(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")), 0);
}

#[test]
fn accuracy_gate_rows_fail() {
    for name in ["unseen_row", "unseen_prefix_row", "kit_median_row", "timed_paths_row", "playback_row", "fill_row"] {
        assert_eq!(check(&case(name)), 1, "{name}");
    }
}

#[test]
fn gate_words_in_a_reason_alone_pass() {
    assert_eq!(check(&case("reason_only")), 0);
}

#[test]
fn hyphenated_configuration_names_are_keys() {
    assert_eq!(check(&case("hyphenated_name")), 0);
    assert_eq!(check(&case("hyphenated_gate_row")), 1);
}

#[test]
fn a_left_out_unit_needs_its_cell_corner_level_and_figure() {
    assert_eq!(check(&case("left_out_named")), 0);
    // an HBT cell is characterised fresh alone, so it needs no level
    assert_eq!(check(&case("left_out_hbt_named")), 0);
    for name in ["left_out_without_figure", "left_out_without_level", "left_out_without_corner", "left_out_hbt_without_figure"] {
        assert_eq!(check(&case(name)), 1, "{name}");
    }
}

#[test]
fn missing_or_garbled_lists_fail() {
    assert_eq!(check(&case("nokit_no_such_list")), 2);
    assert_eq!(check(&case("no_reason")), 2);
}
