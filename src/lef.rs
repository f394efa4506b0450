use std::path::Path;

use anyhow::{Result, anyhow, bail};

/// Area in um^2 from the `SIZE w BY h ;` statement of a MACRO.
pub fn macro_area(lef_text: &str, path: &Path, cell: &str) -> Result<f64> {
    let at = |line: usize| format!("{}:{line}", path.display());
    let mut opened: Option<usize> = None;

    for (index, raw) in lef_text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or_default();
        let words: Vec<&str> = content.split_whitespace().collect();
        match (opened, words.as_slice()) {
            (None, ["MACRO", name, ..]) if *name == cell => opened = Some(line),
            (Some(start), ["END", name, ..]) if *name == cell => {
                bail!(
                    "{}: MACRO {cell} ends without a SIZE statement (opened at line {start})",
                    at(line)
                )
            }
            (Some(_), ["SIZE", rest @ ..]) => {
                return size_area(rest).ok_or_else(|| {
                    anyhow!(
                        "{}: cannot read SIZE of MACRO {cell} from '{}'; expected SIZE w BY h ;",
                        at(line),
                        content.trim()
                    )
                });
            }
            _ => {}
        }
    }

    match opened {
        Some(start) => bail!(
            "{}: MACRO {cell} is not closed before the end of the file",
            at(start)
        ),
        None => bail!("{}: no MACRO {cell}", path.display()),
    }
}

fn size_area(words: &[&str]) -> Option<f64> {
    let [width, "BY", height, ";"] = words else {
        return None;
    };
    let width: f64 = width.parse().ok()?;
    let height: f64 = height.parse().ok()?;
    (width > 0.0 && height > 0.0 && width.is_finite() && height.is_finite())
        .then_some(width * height)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn case() -> (PathBuf, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/sizes.lef");
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        (path, text)
    }

    fn error_of(result: Result<f64>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    #[test]
    fn area_is_width_times_height() {
        let (path, text) = case();
        assert_eq!(macro_area(&text, &path, "nokit_pad").unwrap(), 12.5 * 40.0);
        // same SIZE words in a SITE and in a comment are not read
        assert_eq!(macro_area(&text, &path, "nokit_small").unwrap(), 2.0 * 3.5);
    }

    #[test]
    fn garbled_size_names_file_and_line() {
        let (path, text) = case();
        let message = error_of(macro_area(&text, &path, "nokit_no_height"));
        assert!(
            message.contains(&format!("{}:27", path.display())),
            "{message}"
        );
        let message = error_of(macro_area(&text, &path, "nokit_letters"));
        assert!(
            message.contains(&format!("{}:32", path.display())),
            "{message}"
        );
        let message = error_of(macro_area(&text, &path, "nokit_zero"));
        assert!(
            message.contains(&format!("{}:37", path.display())),
            "{message}"
        );
    }

    #[test]
    fn missing_size_or_macro_names_the_cell() {
        let (path, text) = case();
        let message = error_of(macro_area(&text, &path, "nokit_sizeless"));
        assert!(
            message.contains("nokit_sizeless")
                && message.contains(&format!("{}:43", path.display())),
            "{message}"
        );
        let message = error_of(macro_area(&text, &path, "nokit_absent"));
        assert!(
            message.contains("nokit_absent") && message.contains(&path.display().to_string()),
            "{message}"
        );
        let message = error_of(macro_area(&text, &path, "nokit_unclosed"));
        assert!(message.contains("nokit_unclosed"), "{message}");
    }

    #[test]
    fn kit_pads_are_80_by_180() {
        let kit = Kit::locate().unwrap();
        let path = kit.io_lef();
        let text = std::fs::read_to_string(&path).unwrap();
        for pad in kit.pads().unwrap() {
            assert_eq!(
                macro_area(&text, &path, &pad.name).unwrap(),
                80.0 * 180.0,
                "{}",
                pad.name
            );
        }
    }
}
