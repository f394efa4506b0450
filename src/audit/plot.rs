use std::fs;
use std::path::Path;
use std::sync::Mutex;

use anyhow::{Context, Result, anyhow, bail};
use plotters::prelude::*;
use plotters::style::register_font;
use plotters::style::text_anchor::{HPos, Pos, VPos};

use crate::compare::{bin_counts, check_numbers};

const FONT_PATH: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"; // Debian's fonts-dejavu-core
const FONT_FAMILY: &str = "sans-serif";
const WIDTH: u32 = 800;
const HEIGHT: u32 = 480;
const FOOTER_HEIGHT: u32 = 24; // strip below the chart for the caption
const BAR_COLOR: RGBColor = RGBColor(70, 110, 170);

static FONT_REGISTERED: Mutex<bool> = Mutex::new(false);

// plotters keeps registered fonts for the life of the process and wants static bytes,
// so the font file is read and leaked once, on the first plot.
fn register_plot_font() -> Result<()> {
    let mut registered = FONT_REGISTERED
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner());
    if *registered {
        return Ok(());
    }

    let bytes = read_font(FONT_PATH)?;
    register_font(
        FONT_FAMILY,
        FontStyle::Normal,
        Box::leak(bytes.into_boxed_slice()),
    )
    .map_err(|_| anyhow!("{FONT_PATH} is not a font that plotters can read"))?;
    *registered = true;
    Ok(())
}

fn read_font(path: &str) -> Result<Vec<u8>> {
    fs::read(path).with_context(|| format!("cannot read the plot font {path} (fonts-dejavu-core)"))
}

/// PNG histogram of signed relative errors, 800x480, on the same bins and counts as the
/// text histogram. The caption is written small below the chart.
/// Empty or NaN errors and a missing folder are errors, and nothing is written then.
pub fn histogram_png(path: &Path, title: &str, caption: &str, errors: &[f64]) -> Result<()> {
    check_numbers(errors).with_context(|| format!("histogram {}", path.display()))?;
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    if !folder.is_dir() {
        bail!(
            "folder {} of histogram {} does not exist",
            folder.display(),
            path.display()
        );
    }
    register_plot_font()?;

    draw(path, title, caption, errors)
        .map_err(|error| anyhow!("cannot draw histogram {}: {error}", path.display()))
}

// Left edge of a bar in half bin widths. The outer bins stand one bin apart from the 5%
// bins, so that their labels clear the ticks at the -50% and 50% edges.
fn left_edge(bin: usize, bins: usize) -> usize {
    match bin {
        0 => 0,
        bin if bin + 1 == bins => 2 * (bin + 2),
        bin => 2 * (bin + 1),
    }
}

fn draw(
    path: &Path,
    title: &str,
    caption: &str,
    errors: &[f64],
) -> Result<(), Box<dyn std::error::Error>> {
    let (bins, _) = bin_counts(errors);
    let last = bins.len() - 1;
    let fullest = bins.iter().map(|(_, count)| *count).max().unwrap_or(0);

    // TICKS
    let lower_edge = |label: &str| label.split(" to ").next().unwrap_or_default().to_string();
    let upper_edge = |label: &str| label.split(" to ").nth(1).unwrap_or_default().to_string();
    let mut ticks = vec![(left_edge(0, bins.len()) + 1, bins[0].0.clone())];
    for bin in (1..last).step_by(2) {
        ticks.push((left_edge(bin, bins.len()), lower_edge(&bins[bin].0)));
    }
    ticks.push((
        left_edge(last - 1, bins.len()) + 2,
        upper_edge(&bins[last - 1].0),
    ));
    ticks.push((left_edge(last, bins.len()) + 1, bins[last].0.clone()));
    let label = |position: &usize| {
        ticks
            .iter()
            .find(|(tick, _)| tick == position)
            .map_or(String::new(), |(_, label)| label.clone())
    };

    let root = BitMapBackend::new(path, (WIDTH, HEIGHT)).into_drawing_area();
    root.fill(&WHITE)?;
    let (upper, footer) = root.split_vertically(HEIGHT - FOOTER_HEIGHT);

    // CHART AND AXES
    let mut chart = ChartBuilder::on(&upper)
        .caption(title, (FONT_FAMILY, 20))
        .margin(14)
        .x_label_area_size(48)
        .y_label_area_size(56)
        .build_cartesian_2d(
            (0..left_edge(last, bins.len()) + 2)
                .with_key_points(ticks.iter().map(|(tick, _)| *tick).collect()),
            0..fullest + fullest / 8 + 1, // room for the count above the fullest bar
        )?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .light_line_style(WHITE)
        .x_label_formatter(&label)
        .label_style((FONT_FAMILY, 12))
        .x_desc("(ours - kit) / kit (%)")
        .y_desc("entries")
        .axis_desc_style((FONT_FAMILY, 15))
        .draw()?;

    // BARS AND COUNTS
    chart.draw_series(bins.iter().enumerate().map(|(bin, (_, count))| {
        let left = left_edge(bin, bins.len());
        let mut bar = Rectangle::new([(left, 0), (left + 2, *count)], BAR_COLOR.filled());
        bar.set_margin(0, 0, 2, 2);
        bar
    }))?;

    let count_style =
        TextStyle::from((FONT_FAMILY, 12).into_font()).pos(Pos::new(HPos::Center, VPos::Bottom));
    chart.draw_series(
        bins.iter()
            .enumerate()
            .filter(|(_, (_, count))| *count > 0)
            .map(|(bin, (_, count))| {
                Text::new(
                    count.to_string(),
                    (left_edge(bin, bins.len()) + 1, *count),
                    count_style.clone(),
                )
            }),
    )?;

    // CAPTION
    footer.draw_text(
        caption,
        &TextStyle::from((FONT_FAMILY, 11).into_font()).color(&RGBColor(90, 90, 90)),
        (14, 4),
    )?;

    root.present()?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("ecpadwear-plot-{}-{name}", std::process::id()))
    }

    fn errors() -> Vec<f64> {
        vec![
            -0.6, -0.5, -0.02, 0.0, 0.03, 0.049, 0.05, 0.12, 0.499, 0.5, 2.0,
        ]
    }

    #[test]
    fn png_has_signature_and_size() {
        let path = scratch("size.png");
        histogram_png(
            &path,
            "tr_rise, sg13g2_IOPadOut4mA",
            "run 1 of ngspice",
            &errors(),
        )
        .unwrap();
        let bytes = fs::read(&path).unwrap();
        fs::remove_file(&path).unwrap();

        assert_eq!(&bytes[..8], b"\x89PNG\r\n\x1a\n");
        assert_eq!(&bytes[12..16], b"IHDR");
        let width = u32::from_be_bytes(bytes[16..20].try_into().unwrap());
        let height = u32::from_be_bytes(bytes[20..24].try_into().unwrap());
        assert_eq!((width, height), (WIDTH, HEIGHT));
    }

    #[test]
    fn empty_errors_fail() {
        let path = scratch("empty.png");
        let error = histogram_png(&path, "title", "caption", &[]).unwrap_err();
        assert!(format!("{error:#}").contains("no errors"), "{error:#}");
        assert!(!path.exists());
    }

    #[test]
    fn nan_fails() {
        let path = scratch("nan.png");
        let error = histogram_png(&path, "title", "caption", &[0.1, f64::NAN]).unwrap_err();
        assert!(format!("{error:#}").contains("error 1 is NaN"), "{error:#}");
        assert!(!path.exists());
    }

    #[test]
    fn missing_folder_fails() {
        let path = scratch("missing").join("histogram.png");
        let error = histogram_png(&path, "title", "caption", &errors()).unwrap_err();
        assert!(format!("{error:#}").contains("does not exist"), "{error:#}");
    }

    #[test]
    fn missing_font_names_its_path() {
        let error = read_font("/nonexistent/DejaVuSans.ttf").unwrap_err();
        assert!(
            error.to_string().contains("/nonexistent/DejaVuSans.ttf"),
            "{error:#}"
        );
    }

    #[test]
    fn bin_counts_ignore_order_and_split_at_the_edge() {
        let count = |errors: &[f64], label: &str| -> usize {
            let (bins, not_a_number) = bin_counts(errors);
            assert_eq!(not_a_number, 0);
            bins.iter().find(|bin| bin.0 == label).unwrap().1
        };

        let (forward, _) = bin_counts(&[-0.12, 0.31]);
        let (backward, _) = bin_counts(&[0.31, -0.12]);
        assert_eq!(forward, backward);
        assert_eq!(count(&[-0.12, 0.31], "-15% to -10%"), 1);
        assert_eq!(count(&[-0.12, 0.31], "30% to 35%"), 1);

        assert_eq!(count(&[0.5000001], ">= 50%"), 1);
        assert_eq!(count(&[0.5000001], "45% to 50%"), 0);
        assert_eq!(count(&[0.4999999], "45% to 50%"), 1);
        assert_eq!(count(&[0.4999999], ">= 50%"), 0);
    }
}
