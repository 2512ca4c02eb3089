//! `arleq` command line. Exit codes: 0 all checks pass, 1 any violation,
//! 2 bad usage or unreadable input (one `error[ARQ-NNNN]` line on stderr).

use arleq::error::{ArqError, ArqResult};
use arleq::library::{Library, Options};
use arleq::profile::Profile;
use arleq::report::{self, RunInfo, CHECKS};
use clap::{Args, Parser, Subcommand};
use std::io::Write;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(
    name = "arleq",
    version,
    about = "Standard-cell library checks (SKY130)"
)]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
    /// Write SVG pictures of each cell's track grid, access points and
    /// array routes (pin-access, array-route) into this folder
    #[arg(long, global = true)]
    svg: Option<PathBuf>,
}

#[derive(Subcommand)]
enum Cmd {
    /// Check a library: design/<LIB> or a kit lib dir with mag/ gds/ lef/
    Check(CheckArgs),
    /// Check ngspice measure output against the spec YAML: design/<LIB>,
    /// sim/<CELL> or build/sim/<CELL> (semantics: `cargo doc`, module spec)
    Spec {
        path: PathBuf,
        /// Only these corners (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, or tt/ss/ff)
        #[arg(long, num_args = 1..)]
        corner: Vec<String>,
        /// Also write <CELL>.json and summary.md here
        #[arg(long)]
        out: Option<PathBuf>,
        #[arg(short, long)]
        quiet: bool,
    },
}

#[derive(Args)]
struct CheckArgs {
    libdir: PathBuf,
    /// Built-in profile name (sky130-rh333, sky130-hd) or a YAML file
    #[arg(long, default_value = "sky130-rh333")]
    profile: String,
    /// Library GDS (default: build/gds/<LIB>.gds under the repo root)
    #[arg(long)]
    gds: Option<PathBuf>,
    /// Library LEF (default: lef/<LIB>.lef under the repo root)
    #[arg(long)]
    lef: Option<PathBuf>,
    /// Liberty file whose cells/pins lef-macro compares with the LEF, repeatable
    /// (default: lib/<LIB>__*.lib under the repo root)
    #[arg(long)]
    liberty: Vec<PathBuf>,
    /// Verilog models whose modules/ports lef-macro compares with the LEF
    /// (default: verilog/<LIB>.v under the repo root)
    #[arg(long)]
    verilog: Option<PathBuf>,
    /// Report folder (default: build/arleq/<LIB> under the repo root)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Only these checks, comma separated
    #[arg(long, value_delimiter = ',')]
    only: Vec<String>,
    /// No progress on stderr
    #[arg(short, long)]
    quiet: bool,
    /// A skipped check fails its cell (exit 1): for a library whose every view exists, as
    /// ours in CI, where a skip can only mean a missing or unread input
    #[arg(long)]
    deny_skipped: bool,
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) => {
            let code = if e.use_stderr() { 2 } else { 0 };
            let _ = e.print();
            return ExitCode::from(code);
        }
    };
    match run(cli) {
        Ok(failed) => ExitCode::from(if failed { 1 } else { 0 }),
        Err(e) => {
            eprintln!(
                "error[{}]: {}",
                e.id(),
                e.to_string().trim_start_matches(e.id()).trim_start()
            );
            ExitCode::from(2)
        }
    }
}

fn run(cli: Cli) -> ArqResult<bool> {
    if let Some(d) = &cli.svg {
        let _ = arleq::checks::lef_common::SVG_DIR.set(d.clone());
    }
    let CheckArgs {
        libdir,
        profile,
        gds,
        lef,
        liberty,
        verilog,
        out,
        only,
        quiet,
        deny_skipped,
    } = match cli.cmd {
        Cmd::Check(a) => a,
        Cmd::Spec {
            path,
            corner,
            out,
            quiet,
        } => return arleq::spec::cli::run(&path, &corner, out.as_deref(), quiet),
    };
    let only: Vec<&'static str> = if only.is_empty() {
        CHECKS.to_vec()
    } else {
        only.iter()
            .map(|o| {
                CHECKS.iter().copied().find(|c| c == o).ok_or_else(|| {
                    ArqError::Usage(format!(
                        "--only {o}: unknown check (known: {})",
                        CHECKS.join(", ")
                    ))
                })
            })
            .collect::<ArqResult<_>>()?
    };
    let profile = Profile::load(&profile)?;
    let t0 = std::time::Instant::now();
    let lib = Library::load(
        &libdir,
        &Options {
            gds,
            lef,
            liberty,
            verilog,
            views: only.contains(&"lef-macro"),
        },
    )?;
    let out = out.unwrap_or_else(|| match &lib.root {
        Some(r) if !lib.kit => r.join("build/arleq").join(&lib.name),
        _ => PathBuf::from("build/arleq").join(&lib.name),
    });
    let progress = |n: usize, total: usize| {
        if !quiet && (n % 25 == 0 || n == total) {
            let mut e = std::io::stderr().lock();
            let _ = write!(e, "\rarleq: {n}/{total} cells");
            if n == total {
                let _ = writeln!(e);
            }
        }
    };
    let outcome = arleq::checks::run(&lib, &profile, &only, &progress);
    let mut notes = Vec::new();
    if let Some(n) = &lib.gds_note {
        notes.push(n.clone());
    }
    if let Some(s) = &outcome.abutment {
        notes.push(format!(
            "abutment: {} cells, {} placements covered, {} profile pairs compared",
            s.cells, s.placements, s.group_pairs
        ));
    }
    let info = RunInfo {
        library: lib.name.clone(),
        profile: profile.name.clone(),
        checks: only.clone(),
        notes,
    };
    report::write_reports(&out, &info, &outcome.reports)?;
    let skipping: Vec<&str> = outcome
        .reports
        .iter()
        .filter(|r| r.skipped())
        .map(|r| r.cell.as_str())
        .collect();
    if deny_skipped && !skipping.is_empty() {
        // Always said, even with -q: it is why the run fails.
        eprintln!(
            "arleq: --deny-skipped: {} cell(s) with a skipped check ({}); see {}",
            skipping.len(),
            skipping.join(", "),
            out.join("summary.md").display()
        );
    }
    let failed = outcome
        .reports
        .iter()
        .filter(|r| r.failed() || (deny_skipped && r.skipped()))
        .count();
    if !quiet {
        if let Some(s) = &outcome.abutment {
            eprintln!(
                "arleq: abutment {} placements ({} profile pairs)",
                s.placements, s.group_pairs
            );
        }
        eprintln!(
            "arleq: {} cells, {failed} failing, {:.2} s; report {}",
            outcome.reports.len(),
            t0.elapsed().as_secs_f64(),
            out.join("summary.md").display()
        );
    }
    Ok(failed > 0)
}
