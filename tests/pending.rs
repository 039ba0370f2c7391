use std::path::Path;

#[test]
fn no_pending_row_is_stale() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let stale = piploom::pending::stale_rows(root).unwrap_or_else(|e| panic!("{e}"));
    assert!(stale.is_empty(), "signoff/pending lists things that now exist:\n{}", stale.join("\n"));
}
