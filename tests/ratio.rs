use std::process::{Command, Output};

fn ratio_error(file: &str, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(["ratio-error", &format!("tests/cases/ratio/{file}")])
        .args(["--reference", "MREF:2", "--output", "MOUT1:2"])
        .args(["--output", "MOUT2:4", "--drain", "0.3"])
        .args(extra)
        .output()
        .unwrap()
}

#[test]
fn bench_file_gives_the_worst_output() {
    let output = ratio_error("one_percent.txt", &[]);
    assert!(output.status.success());
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(
        text.contains("ratio error MOUT1 at -0.3 V: +1.0000 %"),
        "{text}"
    );
    assert!(text.ends_with("ratio_error_pct = 1.0000\n"), "{text}");
}

#[test]
fn missing_current_fails_the_run() {
    let output = ratio_error("missing.txt", &[]);
    assert!(!output.status.success());
    let text = String::from_utf8(output.stderr).unwrap();
    assert!(
        text.contains("current of MOUT2 at +0.3 V is missing"),
        "{text}"
    );
    assert!(output.stdout.is_empty());
}

/// ngspice writes a lone `$` where `$&name` names no vector
#[test]
fn unexpanded_vector_fails_the_run() {
    let output = ratio_error("unexpanded.txt", &[]);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
}

#[test]
fn missing_file_or_option_fails() {
    assert!(!ratio_error("absent.txt", &[]).status.success());
    let output = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(["ratio-error", "tests/cases/ratio/one_percent.txt"])
        .args(["--reference", "MREF:2", "--output", "MOUT1:2"])
        .output()
        .unwrap();
    assert!(!output.status.success());
}
