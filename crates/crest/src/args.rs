// ==============================================================================
// args.rs  command-line options of the crest subcommands
// ==============================================================================

use std::collections::BTreeMap;

/// Options of the form --name value, every one of them known.
pub fn options(args: &[String], known: &[&str]) -> Result<BTreeMap<String, String>, String> {
    let mut found = BTreeMap::new();
    let mut i = 0;
    while i < args.len() {
        if !known.contains(&args[i].as_str()) {
            return Err(format!("unknown argument '{}'", args[i]));
        }
        let value = args.get(i + 1).ok_or_else(|| format!("{} needs a value", args[i]))?;
        found.insert(args[i].clone(), value.clone());
        i += 2;
    }
    Ok(found)
}

/// Worker threads from a --jobs value, every core when none is given.
pub fn workers(value: Option<&String>) -> Result<usize, String> {
    match value {
        None => Ok(std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
        Some(text) => text
            .parse()
            .ok()
            .filter(|&n: &usize| n > 0)
            .ok_or_else(|| format!("--jobs {text} is not a positive whole number")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn known_options_are_read_and_others_fail() {
        let found = options(&words("--corner slow --jobs 2"), &["--corner", "--jobs"]).unwrap();
        assert_eq!(found["--corner"], "slow");
        assert!(options(&words("--colour slow"), &["--corner"]).unwrap_err().contains("--colour"));
        assert!(options(&words("--corner"), &["--corner"]).unwrap_err().contains("needs a value"));
    }

    #[test]
    fn jobs_must_be_a_positive_whole_number() {
        assert_eq!(workers(Some(&"3".to_string())).unwrap(), 3);
        assert!(workers(None).unwrap() >= 1);
        for bad in ["0", "-1", "two", "1.5"] {
            assert!(workers(Some(&bad.to_string())).is_err(), "{bad}");
        }
    }
}
