use ecpadwear::session::Session;
use std::path::PathBuf;

#[test]
fn rc_runs() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = PathBuf::from(std::env::var("PDK_ROOT").unwrap()).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    let mut session = Session::open(&root.join("build/run/test-smoke"), &kit).unwrap();
    session.load("* rc\nv1 in 0 pwl(0 0 1n 0 1.001n 1)\nr1 in out 1k\nc1 out 0 1p\n.end\n").unwrap();
    let plot = session.run("tran 1p 10n", &["time", "out"]).unwrap();
    let out = plot.real("out").unwrap();
    println!("points {} last {}", out.len(), out[out.len() - 1]);
    assert!(out.len() > 10);
}
