use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

/// Cache entries written by this process, which names each entry's partial file.
static WRITES: AtomicUsize = AtomicUsize::new(0);

/// Measured figures of finished runs under build/cache, one small text file per key.
pub struct Cache {
    folder: PathBuf,
    context: String,
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn digest(text: &[u8]) -> String {
    hex(&Sha256::digest(text))
}

/// Digest of every file below the kit's ngspice folder, in name order, read once per run.
pub fn kit_digest(folder: &Path) -> Result<String> {
    let mut files = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(dir) = pending.pop() {
        for entry in fs::read_dir(&dir).with_context(|| format!("cannot list {}", dir.display()))? {
            let path = entry?.path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.push(path);
            }
        }
    }
    files.sort();
    let mut hasher = Sha256::new();
    for path in files {
        hasher.update(path.to_string_lossy().as_bytes());
        hasher.update(fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?);
    }
    Ok(hex(&hasher.finalize()))
}

impl Cache {
    /// `context` holds what every key shares: ngspice version, kit digest, measurement source.
    pub fn new(folder: &Path, context: String) -> Result<Cache> {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        Ok(Cache { folder: folder.to_path_buf(), context })
    }

    /// Key of one run: the expanded deck, the alters and analysis, the measurement's definition.
    pub fn key(&self, expanded_deck: &str, commands: &[String], definition: &str) -> String {
        let mut hasher = Sha256::new();
        for part in [self.context.as_str(), expanded_deck, &commands.join("\n"), definition] {
            hasher.update(part.len().to_le_bytes());
            hasher.update(part.as_bytes());
        }
        hex(&hasher.finalize())
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(key)
    }

    pub fn get(&self, key: &str) -> Result<Option<Vec<(String, f64)>>> {
        let path = self.path(key);
        if !path.exists() {
            return Ok(None);
        }
        let text = fs::read_to_string(&path)?;
        let mut figures = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let mut words = line.split_whitespace();
            let (Some(name), Some(value), None) = (words.next(), words.next(), words.next()) else {
                bail!("{}:{}: expected 'name value'", path.display(), number + 1);
            };
            let value: f64 = value
                .parse()
                .with_context(|| format!("{}:{}: '{value}' is not a number", path.display(), number + 1))?;
            figures.push((name.to_string(), value));
        }
        if figures.is_empty() {
            bail!("{}: empty cache entry", path.display());
        }
        Ok(Some(figures))
    }

    pub fn put(&self, key: &str, figures: &[(String, f64)]) -> Result<()> {
        let path = self.path(key);
        fs::create_dir_all(path.parent().unwrap())?;
        let text: String = figures.iter().map(|(name, value)| format!("{name} {value:e}\n")).collect();

        // two workers can finish the same deck at once (two cells or states with one operating
        // point), so each writes a file of its own and the second rename replaces the first
        let writer = WRITES.fetch_add(1, Ordering::Relaxed);
        let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("entry");
        let partial = path.with_file_name(format!("{name}.{}-{writer}.partial", std::process::id()));
        fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
        fs::rename(&partial, &path).with_context(|| format!("cannot rename {} to {}", partial.display(), path.display()))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cache(name: &str) -> Cache {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/test-cache").join(name);
        let _ = fs::remove_dir_all(&folder);
        Cache::new(&folder, "ngspice-45 kit abc".to_string()).unwrap()
    }

    #[test]
    fn the_same_entry_written_at_once_by_several_workers_is_kept_whole() {
        let cache = cache("same-entry");
        let key = cache.key("* deck\nr1 a b 1k\n.end\n", &["op".to_string()], "levels");
        let figures = vec![("op:v(a)".to_string(), 1.5)];
        std::thread::scope(|scope| {
            for _ in 0..8 {
                scope.spawn(|| {
                    for _ in 0..50 {
                        cache.put(&key, &figures).unwrap();
                    }
                });
            }
        });
        assert_eq!(cache.get(&key).unwrap(), Some(figures));
        let left: Vec<_> = fs::read_dir(cache.path(&key).parent().unwrap()).unwrap().filter_map(|entry| entry.ok()).filter(|entry| entry.file_name().to_string_lossy().ends_with(".partial")).collect();
        assert!(left.is_empty(), "{} partial files left", left.len());
    }

    #[test]
    fn same_text_hits_and_changed_text_misses() {
        let cache = cache("hits");
        let commands = vec!["tran 10p 20n".to_string()];
        let key = cache.key("* deck\nr1 a b 1k\n.end\n", &commands, "delay 50%");
        cache.put(&key, &[("cell_rise".into(), 1.5e-9)]).unwrap();
        assert_eq!(cache.key("* deck\nr1 a b 1k\n.end\n", &commands, "delay 50%"), key);
        assert_eq!(cache.get(&key).unwrap().unwrap()[0].1, 1.5e-9);

        // one byte of the deck, of an alter, or of the measurement definition
        assert_ne!(cache.key("* deck\nr1 a b 2k\n.end\n", &commands, "delay 50%"), key);
        assert_ne!(cache.key("* deck\nr1 a b 1k\n.end\n", &["tran 10p 21n".to_string()], "delay 50%"), key);
        assert_ne!(cache.key("* deck\nr1 a b 1k\n.end\n", &commands, "delay 10%"), key);
    }

    #[test]
    fn one_byte_changed_in_an_included_netlist_misses() {
        let cache = cache("include");
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/test-cache/include-netlist");
        fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("cell.sp");
        fs::write(&netlist, ".subckt cell a b\nr1 a b 1k\n.ends cell\n").unwrap();
        let deck = format!("* deck\n.include {}\nx1 a b cell\n.end\n", netlist.display());
        let first = cache.key(&crate::deck::expanded(&deck).unwrap(), &[], "m");
        fs::write(&netlist, ".subckt cell a b\nr1 a b 2k\n.ends cell\n").unwrap();
        let second = cache.key(&crate::deck::expanded(&deck).unwrap(), &[], "m");
        assert_ne!(first, second);
    }

    #[test]
    fn garbled_entry_fails() {
        let cache = cache("garbled");
        let key = cache.key("* d\n.end\n", &[], "m");
        fs::create_dir_all(cache.path(&key).parent().unwrap()).unwrap();
        fs::write(cache.path(&key), "cell_rise one\n").unwrap();
        assert!(cache.get(&key).is_err());
        fs::write(cache.path(&key), "").unwrap();
        assert!(cache.get(&key).is_err());
    }
}
