use ecpadwear::kit::{Corner, Kit};
use ecpadwear::liberty::header_differences;
use ecpadwear::liberty::read::read_library;
use ecpadwear::netlist::NetlistName;
use ecpadwear::testing::case;
use std::path::PathBuf;

// Every committed Liberty must state the supplies and conditions of its corner's kit header, which
// differ per rail between the slow and fast corners.
#[test]
fn committed_liberty_states_the_kit_header_of_its_corner() {
    let kit = Kit::locate().unwrap();
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lib");
    let mut files = 0;
    for folder in std::fs::read_dir(&root).unwrap() {
        let folder = folder.unwrap().path();
        // an aged library (CORNER_sLEVEL) states the supplies of its kit corner
        let name = NetlistName::parse(folder.file_name().unwrap().to_str().unwrap()).unwrap();
        let corner = Corner::parse(name.corner()).unwrap();
        let kit_header = read_library(&kit.io_liberty(&corner)).unwrap().header().unwrap();
        for file in std::fs::read_dir(&folder).unwrap() {
            let path = file.unwrap().path();
            // the HBT library has the core supply alone, so its voltage and temperature are the kit's
            if path.file_name().is_some_and(|name| name == "ecpadwear_hbt.lib") {
                let library = read_library(&path).unwrap();
                assert_eq!(library.library_number("nom_voltage").unwrap(), kit_header.nom_voltage, "{}", path.display());
                assert_eq!(library.library_number("nom_temperature").unwrap(), kit_header.nom_temperature, "{}", path.display());
                files += 1;
                continue;
            }
            let ours = read_library(&path).unwrap().header().unwrap();
            assert_eq!(header_differences(&ours, &kit_header), Vec::<String>::new(), "{}", path.display());
            files += 1;
        }
    }
    assert!(files >= 20, "only {files} committed Liberty files");
}

#[test]
fn a_header_of_another_corner_differs_in_both_orders() {
    let kit = Kit::locate().unwrap();
    let slow = read_library(&kit.io_liberty(&Corner::parse("slow_1p08V_3p0V_125C").unwrap())).unwrap().header().unwrap();
    let fast = read_library(&kit.io_liberty(&Corner::parse("fast_1p65V_3p6V_m40C").unwrap())).unwrap().header().unwrap();
    let found = header_differences(&slow, &fast);
    assert!(found.iter().any(|line| line.starts_with("voltage_map")), "{found:?}");
    assert!(found.iter().any(|line| line.starts_with("operating_conditions temperature 125")), "{found:?}");
    assert_eq!(header_differences(&fast, &slow).len(), found.len());
    // one rail changed, the case header against itself
    let (_, path) = case("kit/corner_typ_1p2V_3p3V_25C.lib");
    let own = read_library(&path).unwrap().header().unwrap();
    assert!(header_differences(&own, &own).is_empty());
    let mut changed = own.clone();
    changed.voltage_map.iter_mut().find(|(rail, _)| rail == "iovdd").unwrap().1 = 3.0;
    assert_eq!(header_differences(&changed, &own).len(), 1);
}

// Each release unit signs off with signoff/corners/CORNER.toml, an aged one with CORNER_sLEVEL.toml,
// which signoff/corners/aged.sh writes from the fresh file; the committed files must be its output.
#[test]
fn the_aged_signoff_corners_are_those_their_generator_writes() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let status = std::process::Command::new(root.join("signoff/corners/aged.sh")).arg("--check").status().unwrap();
    assert!(status.success(), "signoff/corners/aged.sh --check failed");
    // a copy in which one aged file was edited by hand fails the check, naming that file
    let copy = std::env::temp_dir().join(format!("ecpadwear-aged-corners-{}", std::process::id()));
    std::fs::remove_dir_all(&copy).ok();
    std::fs::create_dir_all(&copy).unwrap();
    for entry in std::fs::read_dir(root.join("signoff/corners")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, copy.join(path.file_name().unwrap())).unwrap();
    }
    let edited = copy.join("typ_1p2V_3p3V_25C_s40.toml");
    let text = std::fs::read_to_string(&edited).unwrap().replace("vdd = 1.2", "vdd = 1.08");
    std::fs::write(&edited, text).unwrap();
    let output = std::process::Command::new(copy.join("aged.sh")).arg("--check").output().unwrap();
    assert!(!output.status.success(), "an edited aged corner file passed the check");
    assert!(String::from_utf8_lossy(&output.stderr).contains("typ_1p2V_3p3V_25C_s40.toml differs"), "{}", String::from_utf8_lossy(&output.stderr));
    std::fs::remove_dir_all(&copy).ok();
    let levels: Vec<u32> = (1..=10).map(|step| step * 10).collect();
    let missing = ecpadwear::release::missing_signoff_corners(&root.join("signoff/corners"), &Corner::all(), &levels);
    assert!(missing.is_empty(), "{missing:?}");
}
