// Rows whose diffusion breaks: the built cells of the split patterns, and every small accepted
// pattern, must pass the centroid check read from their GDS

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn inset_bridge(arguments: &[&Path]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(arguments)
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

/// Builds a pattern cell, checks its GDS and returns the build's placement line and the check's text
fn built_and_checked(cell: &str, test: &str) -> (String, String) {
    let folder = scratch(test);
    let description = PathBuf::from(format!("tests/cases/patterns/{cell}.toml"));
    let (built, said, errors) = inset_bridge(&[Path::new("build"), &description, &folder]);
    assert!(built, "{errors}");
    let gds = folder.join(format!("{cell}.gds"));
    let (passed, text, _) = inset_bridge(&[Path::new("check"), &description, &gds]);
    assert!(passed, "{text}");
    (said.lines().next().unwrap().to_string(), text)
}

fn centred(cell: &str, placement: &str) {
    let (placed, text) = built_and_checked(cell, &format!("placement_{cell}"));
    assert!(
        placed.starts_with(&format!("placed {cell}: {placement}")),
        "{placed}"
    );
    assert!(
        text.contains(&format!("centroid {cell}: largest distance 0 nm\n")),
        "{text}"
    );
}

#[test]
fn abaaba_with_drains_apart_is_centred() {
    centred("split_abaaba", "mirrored breaks, 2 breaks");
}

#[test]
fn aba_over_two_rows_with_three_fingers_is_centred() {
    centred("split_aba_aba", "mirrored breaks, 2 breaks");
}

#[test]
fn aaba_abaa_is_centred() {
    centred("split_aaba_abaa", "mirrored breaks, 2 breaks");
}

#[test]
fn mirror_with_breaks_at_both_row_ends_is_centred() {
    centred("mirror_aba", "mirrored breaks, 2 breaks");
}

#[test]
fn row_without_mirrored_breaks_is_centred_on_one_pitch() {
    centred("onepitch_n", "one pitch, 6 breaks");
}

#[test]
fn build_names_the_placements_it_did_not_draw() {
    let (placed, _) = built_and_checked("split_abaaba", "placement_named");
    assert_eq!(
        placed,
        "placed split_abaaba: mirrored breaks, 2 breaks, rows 7.73 um wide; \
         fewest breaks 7.73 um, MA and MB 280 nm apart; one pitch 9.41 um"
    );
}

/// Every pattern of `rows` rows and `columns` columns over `letters` that holds each letter
fn patterns(letters: &[char], rows: usize, columns: usize) -> Vec<Vec<Vec<char>>> {
    let units = rows * columns;
    let mut found = Vec::new();
    for code in 0..letters.len().pow(units as u32) {
        let mut rest = code;
        let cells: Vec<char> = (0..units)
            .map(|_| {
                let letter = letters[rest % letters.len()];
                rest /= letters.len();
                letter
            })
            .collect();
        if letters.iter().all(|l| cells.contains(l)) {
            found.push(cells.chunks(columns).map(|row| row.to_vec()).collect());
        }
    }
    found
}

/// The plan's rule: each letter's doubled coordinate sums equal its count times the doubled centre
fn accepted(pattern: &[Vec<char>]) -> bool {
    let rows = pattern.len();
    let columns = pattern[0].len();
    let letters: Vec<char> = pattern.iter().flatten().copied().collect();
    letters.iter().all(|letter| {
        let at: Vec<(usize, usize)> = (0..rows)
            .flat_map(|r| (0..columns).map(move |c| (r, c)))
            .filter(|&(r, c)| pattern[r][c] == *letter)
            .collect();
        let count = at.len();
        at.iter().map(|(_, c)| 2 * c).sum::<usize>() == count * (columns - 1)
            && at.iter().map(|(r, _)| 2 * r).sum::<usize>() == count * (rows - 1)
    })
}

/// Nets of each member's drain and source: a shared source, separate sources, a shared drain, and
/// B's drain on A's source
const NETS: [[(&str, &str); 3]; 4] = [
    [("DA", "S"), ("DB", "S"), ("DC", "S")],
    [("DA", "SA"), ("DB", "SB"), ("DC", "SC")],
    [("X", "SA"), ("X", "SB"), ("X", "SC")],
    [("DA", "S"), ("S", "DB"), ("DC", "S")],
];

fn description(name: &str, pattern: &[Vec<char>], nets: usize, fingers: u32, pfet: bool) -> String {
    let text: Vec<String> = pattern.iter().map(|row| row.iter().collect()).collect();
    let (device, ring) = if pfet {
        ("pfet_01v8", "VNW")
    } else {
        ("nfet_01v8_lvt", "VSS")
    };
    let primitive = if pattern.len() > 1 { "array" } else { "pair" };
    let mut file = format!(
        "name = \"{name}\"\nkit = \"sky130\"\nprimitive = \"{primitive}\"\ndevice = \"{device}\"\n\
         w = 1.0\nl = 0.5\nfingers = {fingers}\npattern = \"{}\"\ndummies = 1\nring = \"{ring}\"\n",
        text.join("/")
    );
    for (k, letter) in ['A', 'B', 'C'].iter().enumerate() {
        let units = pattern.iter().flatten().filter(|l| *l == letter).count();
        if units == 0 {
            continue;
        }
        let (drain, source) = NETS[nets][k];
        file.push_str(&format!(
            "\n[[member]]\nletter = \"{letter}\"\nname = \"M{letter}\"\nunits = {units}\n\
             drain = \"{drain}\"\ngate = \"G{letter}\"\nsource = \"{source}\"\n"
        ));
    }
    file
}

#[test]
fn every_small_accepted_pattern_is_drawn_with_coinciding_centroids() {
    let mut shapes: Vec<(&[char], usize, usize)> = (3..=8)
        .map(|columns| (&['A', 'B'][..], 1, columns))
        .collect();
    shapes.extend([
        (&['A', 'B'][..], 2, 2),
        (&['A', 'B'][..], 2, 3),
        (&['A', 'B'][..], 2, 4),
        (&['A', 'B'][..], 3, 3),
        (&['A', 'B', 'C'][..], 1, 6),
        (&['A', 'B', 'C'][..], 2, 3),
        (&['A', 'B', 'C'][..], 3, 2),
    ]);
    let folder = scratch("placement_small");
    let mut arguments: Vec<PathBuf> = vec![PathBuf::from("check")];
    let mut count = 0;
    for (letters, rows, columns) in shapes {
        for pattern in patterns(letters, rows, columns)
            .into_iter()
            .filter(|p| accepted(p))
        {
            for nets in 0..NETS.len() {
                let fingers = 1 + (count % 3) as u32;
                let name = format!("small_{count}");
                let file = folder.join(format!("{name}.toml"));
                let text = description(&name, &pattern, nets, fingers, count % 2 == 1);
                std::fs::write(&file, text).unwrap();
                let (built, _, errors) = inset_bridge(&[Path::new("build"), &file, &folder]);
                assert!(built, "{}: {errors}", file.display());
                arguments.push(file);
                arguments.push(folder.join(format!("{name}.gds")));
                count += 1;
            }
        }
    }
    let arguments: Vec<&Path> = arguments.iter().map(PathBuf::as_path).collect();
    let (passed, text, errors) = inset_bridge(&arguments);
    let last = text.lines().rev().take(2).collect::<Vec<_>>();
    assert!(passed, "{errors}{}", last.join("\n"));
    assert_eq!(
        last,
        [
            "check PASS",
            &format!("centroid: largest distance 0 nm over {count} cells")
        ]
    );
    println!("{count} descriptions built and checked");
    assert!(count > 500, "only {count} patterns");
}
