// ============================================================================
// main.rs  --  plafa command line
// ============================================================================

use plafa::build::{build, rules_path, write_views, Inputs, KIT};
use plafa::solver::{cap_of, Runner};
use plafa::study::StudyInputs;
use plafa::template::Template;
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: plafa build CELL [--kit NAME] [--cells DIR] [--template FILE] [--out DIR]
                    [--python EXE] [--solver FILE] [--limits FILE]
       plafa study REPORT CDL... [--kit NAME] [--template FILE] [--out DIR] [--pending FILE] [--jobs N]
                    [--python EXE] [--solver FILE] [--limits FILE]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("plafa: {}", message);
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    if args.len() < 2 || (args[0] != "build" && args[0] != "study") {
        return Err(USAGE.to_string());
    }
    let study = args[0] == "study";
    let cell = args[1].clone();
    let mut files: Vec<PathBuf> = Vec::new();
    let mut pending = PathBuf::from("signoff/pending");
    let mut jobs = 1usize;
    let mut kit = KIT.to_string();
    let mut cells = PathBuf::from("cells");
    let mut template = PathBuf::from("tech/sg13g2_template.toml");
    let mut out = PathBuf::from("build");
    let mut python = PathBuf::from(".venv/bin/python");
    let mut script = PathBuf::from("solver/solve.py");
    let mut limits = PathBuf::from("solver/limits.toml");
    let mut rest = args[2..].iter();
    while let Some(flag) = rest.next() {
        if study && !flag.starts_with("--") {
            files.push(flag.into());
            continue;
        }
        let value = rest.next().ok_or_else(|| format!("{} needs a value\n{}", flag, USAGE))?;
        match flag.as_str() {
            "--kit" => kit = value.clone(),
            "--cells" => cells = value.into(),
            "--template" => template = value.into(),
            "--out" => out = value.into(),
            "--python" => python = value.into(),
            "--solver" => script = value.into(),
            "--limits" => limits = value.into(),
            "--pending" => pending = value.into(),
            "--jobs" => jobs = value.parse().map_err(|_| format!("--jobs takes a count, not {}", value))?,
            _ => return Err(format!("unknown option {}\n{}", flag, USAGE)),
        }
    }
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    if study {
        let inputs = StudyInputs {
            cdl: files,
            rules: rules_path(&PathBuf::from(pdk), &kit).map_err(|e| e.to_string())?,
            template,
            work: out.join("study"),
            report: PathBuf::from(cell),
            pending,
            runner: Runner { python, script, limits, spent: Default::default(), cap: None },
            jobs,
        };
        let start = std::time::Instant::now();
        let cases = plafa::study::study(&inputs).map_err(|e| e.to_string())?;
        let hits = cases.iter().filter(|c| c.hit()).count();
        println!("study: {} of {} cases at exhaustive width; {:.1} s", hits, cases.len(), start.elapsed().as_secs_f64());
        return Ok(());
    }
    let inputs = Inputs {
        cdl: cells.join(format!("{}.cdl", cell)),
        description: cells.join(format!("{}.toml", cell)),
        rules: rules_path(&PathBuf::from(pdk), &kit).map_err(|e| e.to_string())?,
        template: template.clone(),
        out: out.clone(),
        runner: Runner { python, script, cap: Some(cap_of(&limits, &cell).map_err(|e| e.to_string())?), limits, spent: Default::default() },
    };
    let start = std::time::Instant::now();
    let (layout, report) = build(&cell, &inputs).map_err(|e| e.to_string())?;
    println!(
        "{}: effort {:.4} units over every try against a cap of {}",
        cell,
        *inputs.runner.spent.lock().unwrap(),
        inputs.runner.cap.unwrap_or(0.0)
    );
    let template = Template::load(&template).map_err(|e| e.to_string())?;
    write_views(&layout, &template, &out).map_err(|e| e.to_string())?;
    let area = report.width as f64 * report.height as f64 / 1e6;
    let effort = |list: &[(f64, f64)]| {
        list.iter().map(|(e, l)| format!("{:.4}/{}", e, l)).collect::<Vec<_>>().join(" ")
    };
    println!(
        "{}: {} sites, {:.3} x {:.3} um = {:.3} um2; placement effort {} ; arrangement effort {} ; routing effort {} ; retries {} ; {:.1} s",
        report.cell,
        report.sites,
        report.width as f64 / 1000.0,
        report.height as f64 / 1000.0,
        area,
        effort(&report.place_effort),
        effort(&report.arrange_effort),
        effort(&report.route_effort),
        report.retries,
        start.elapsed().as_secs_f64()
    );
    Ok(())
}
