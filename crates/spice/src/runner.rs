// ==============================================================================
// runner.rs  ngspice jobs on every core, one thread each
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// One ngspice process in a run folder of its own.
#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub dir: PathBuf,
    pub deck: String,
}

#[derive(Clone, Debug)]
pub struct Done {
    pub name: String,
    pub dir: PathBuf,
    pub cpu_seconds: f64,
}

/// Lines of .spiceinit: one thread, and the kit's compiled device models.
pub fn spiceinit(pdk: &Path) -> String {
    let osdi = pdk.join("libs.tech/ngspice/osdi");
    let mut text = String::from("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n");
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"] {
        text.push_str(&format!("osdi {}\n", osdi.join(model).display()));
    }
    text
}

/// Runs every job on `workers` threads and returns the results in job order.
pub fn run_all(jobs: &[Job], workers: usize, spiceinit: &str) -> Vec<Result<Done, String>> {
    map_indexed(jobs.len(), workers, |index| run_one(&jobs[index], spiceinit))
}

/// `work(0)` to `work(count - 1)` on `workers` threads, results in index order.
pub fn map_indexed<T: Send>(count: usize, workers: usize, work: impl Fn(usize) -> T + Sync) -> Vec<T> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..count).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(count.max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= count {
                    break;
                }
                let result = work(index);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|r| r.expect("every index ran")).collect()
}

fn run_one(job: &Job, spiceinit: &str) -> Result<Done, String> {
    let fail = |what: String| format!("{}: {what} (run folder {})", job.name, job.dir.display());
    if job.dir.exists() {
        std::fs::remove_dir_all(&job.dir).map_err(|e| fail(e.to_string()))?;
    }
    std::fs::create_dir_all(&job.dir).map_err(|e| fail(e.to_string()))?;
    std::fs::write(job.dir.join(".spiceinit"), spiceinit).map_err(|e| fail(e.to_string()))?;
    std::fs::write(job.dir.join("deck.sp"), &job.deck).map_err(|e| fail(e.to_string()))?;
    let log = std::fs::File::create(job.dir.join("ngspice.log")).map_err(|e| fail(e.to_string()))?;
    let log_err = log.try_clone().map_err(|e| fail(e.to_string()))?;

    let child = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&job.dir)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(log_err)
        .spawn()
        .map_err(|e| fail(format!("cannot start ngspice: {e}")))?;

    // wait4 rather than Child::wait, so that the child's own CPU time is known
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let reaped = unsafe { libc::wait4(child.id() as libc::pid_t, &mut status, 0, &mut usage) };
    if reaped < 0 {
        return Err(fail(format!("wait4 failed: {}", std::io::Error::last_os_error())));
    }
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let cpu_seconds = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    if !libc::WIFEXITED(status) || libc::WEXITSTATUS(status) != 0 {
        return Err(fail(format!("ngspice ended with status {status}")));
    }

    let text = std::fs::read_to_string(job.dir.join("ngspice.log")).map_err(|e| fail(e.to_string()))?;
    check_log(&text).map_err(fail)?;
    Ok(Done { name: job.name.clone(), dir: job.dir.clone(), cpu_seconds })
}

/// ngspice goes on after many errors and still exits 0, so its log is read for them.
pub fn check_log(text: &str) -> Result<(), String> {
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        let bad = lower.starts_with("error")
            || lower.contains(" error:")
            || lower.contains("timestep too small")
            || lower.contains("singular matrix")
            || lower.contains("could not find a valid modelname")
            || lower.contains("simulation interrupted")
            || lower.contains("no such vector");
        if bad {
            return Err(format!("ngspice: {}", line.trim()));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn log_errors_are_found() {
        assert!(check_log("Note: Simulation executed from .control section\n").is_ok());
        assert!(check_log("Error: no such vector v(q)\n").is_err());
        assert!(check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").is_err());
        assert!(check_log("Warning: singular matrix:  check node x\n").is_err());
        assert!(check_log("  tran simulation(s) aborted\nError: measure  failed\n").is_err());
    }

    #[test]
    fn indexed_work_comes_back_in_order() {
        assert_eq!(map_indexed(5, 3, |index| index * 10), vec![0, 10, 20, 30, 40]);
        assert_eq!(map_indexed(2, 8, |index| index), vec![0, 1]);
        assert!(map_indexed(0, 4, |index| index).is_empty());
    }

    #[test]
    fn jobs_run_in_their_folders_and_failures_are_reported() {
        let scratch = std::env::temp_dir().join(format!("crest-runner-{}", std::process::id()));
        let good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > out.txt\n.endc\n.end\n";
        let bad = "* bad\nv1 a 0 1\nx1 a nosuchcell\n.end\n";
        let jobs = vec![
            Job { name: "good".into(), dir: scratch.join("good"), deck: good.into() },
            Job { name: "bad".into(), dir: scratch.join("bad"), deck: bad.into() },
        ];
        let results = run_all(&jobs, 2, "set num_threads=1\n");
        let done = results[0].as_ref().unwrap();
        assert!(done.cpu_seconds >= 0.0);
        let out = std::fs::read_to_string(scratch.join("good/out.txt")).unwrap();
        assert!(out.contains("5.0") || out.contains("5.00000e-01"), "{out}");
        assert!(results[1].is_err());
        std::fs::remove_dir_all(&scratch).unwrap();
    }
}
