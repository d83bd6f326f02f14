// Placement strings for matched device groups, e.g. "ABBA/BAAB"

use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pattern {
    cells: Vec<char>,
    columns: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    Column,
    Row,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum PatternError {
    Empty {
        text: String,
    },
    EmptyRow {
        text: String,
        row: usize,
    },
    BadCharacter {
        text: String,
        row: usize,
        column: usize,
        character: char,
    },
    UnequalRows {
        text: String,
        row: usize,
        expected: usize,
        found: usize,
    },
    DuplicateLetter {
        text: String,
        letter: char,
    },
    CountMismatch {
        text: String,
        letter: char,
        expected: usize,
        found: usize,
    },
    MissingLetter {
        text: String,
        letter: char,
        expected: usize,
    },
    UnlistedLetter {
        text: String,
        letter: char,
        found: usize,
    },
    Centroid {
        text: String,
        letter: char,
        axis: Axis,
        sum: usize,
        count: usize,
        centre: usize,
    },
}

impl fmt::Display for PatternError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PatternError::Empty { text } => {
                write!(
                    formatter,
                    "pattern {text:?}: empty pattern, at least one row is required"
                )
            }
            PatternError::EmptyRow { text, row } => {
                write!(formatter, "pattern {text:?}: row {row} is empty")
            }
            PatternError::BadCharacter {
                text,
                row,
                column,
                character,
            } => write!(
                formatter,
                "pattern {text:?}: {character:?} at row {row}, column {column} is not an uppercase letter A-Z"
            ),
            PatternError::UnequalRows {
                text,
                row,
                expected,
                found,
            } => write!(
                formatter,
                "pattern {text:?}: rows must have equal length, row {row} has {found} units, row 0 has {expected}"
            ),
            PatternError::DuplicateLetter { text, letter } => write!(
                formatter,
                "pattern {text:?}: description lists {letter} more than once"
            ),
            PatternError::CountMismatch {
                text,
                letter,
                expected,
                found,
            } => write!(
                formatter,
                "pattern {text:?}: unit count rule broken for {letter}: pattern has {found} units, description asks for {expected}"
            ),
            PatternError::MissingLetter {
                text,
                letter,
                expected,
            } => write!(
                formatter,
                "pattern {text:?}: unit count rule broken for {letter}: pattern has 0 units, description asks for {expected}"
            ),
            PatternError::UnlistedLetter {
                text,
                letter,
                found,
            } => write!(
                formatter,
                "pattern {text:?}: unit count rule broken for {letter}: pattern has {found} units, description does not list it"
            ),
            PatternError::Centroid {
                text,
                letter,
                axis,
                sum,
                count,
                centre,
            } => {
                let coordinate = match axis {
                    Axis::Column => "column",
                    Axis::Row => "row",
                };
                write!(
                    formatter,
                    "pattern {text:?}: centroid rule broken for {letter}: sum of doubled {coordinate} coordinates {sum} != {count} units x doubled centre {centre}"
                )
            }
        }
    }
}

impl std::error::Error for PatternError {}

impl Pattern {
    pub fn parse(text: &str) -> Result<Pattern, PatternError> {
        if text.is_empty() {
            return Err(PatternError::Empty {
                text: text.to_string(),
            });
        }
        let mut cells = Vec::with_capacity(text.len());
        let mut columns = 0;
        for (row, row_text) in text.split('/').enumerate() {
            if row_text.is_empty() {
                return Err(PatternError::EmptyRow {
                    text: text.to_string(),
                    row,
                });
            }
            let mut length = 0;
            for (column, character) in row_text.chars().enumerate() {
                if !character.is_ascii_uppercase() {
                    return Err(PatternError::BadCharacter {
                        text: text.to_string(),
                        row,
                        column,
                        character,
                    });
                }
                cells.push(character);
                length += 1;
            }
            if row == 0 {
                columns = length;
            } else if length != columns {
                return Err(PatternError::UnequalRows {
                    text: text.to_string(),
                    row,
                    expected: columns,
                    found: length,
                });
            }
        }
        Ok(Pattern { cells, columns })
    }

    pub fn text(&self) -> String {
        self.cells
            .chunks(self.columns)
            .map(|row| row.iter().collect::<String>())
            .collect::<Vec<_>>()
            .join("/")
    }

    pub fn rows(&self) -> usize {
        self.cells.len() / self.columns
    }

    pub fn columns(&self) -> usize {
        self.columns
    }

    pub fn letter(&self, row: usize, column: usize) -> char {
        assert!(
            row < self.rows() && column < self.columns,
            "unit ({row}, {column}) outside {}x{} pattern {:?}",
            self.rows(),
            self.columns,
            self.text()
        );
        self.cells[row * self.columns + column]
    }

    /// Distinct letters in first-appearance order
    pub fn letters(&self) -> Vec<char> {
        let mut letters = Vec::new();
        for &letter in &self.cells {
            if !letters.contains(&letter) {
                letters.push(letter);
            }
        }
        letters
    }

    pub fn count(&self, letter: char) -> usize {
        self.cells.iter().filter(|&&cell| cell == letter).count()
    }

    /// Every unit as (row, column, letter), row-major
    pub fn units(&self) -> Vec<(usize, usize, char)> {
        self.cells
            .iter()
            .enumerate()
            .map(|(index, &letter)| (index / self.columns, index % self.columns, letter))
            .collect()
    }

    /// Counts must match exactly in both directions
    pub fn check_counts(&self, counts: &[(char, usize)]) -> Result<(), PatternError> {
        for (index, &(letter, expected)) in counts.iter().enumerate() {
            if counts[..index]
                .iter()
                .any(|&(earlier, _)| earlier == letter)
            {
                return Err(PatternError::DuplicateLetter {
                    text: self.text(),
                    letter,
                });
            }
            let found = self.count(letter);
            if found == 0 {
                return Err(PatternError::MissingLetter {
                    text: self.text(),
                    letter,
                    expected,
                });
            }
            if found != expected {
                return Err(PatternError::CountMismatch {
                    text: self.text(),
                    letter,
                    expected,
                    found,
                });
            }
        }
        for letter in self.letters() {
            if !counts.iter().any(|&(listed, _)| listed == letter) {
                return Err(PatternError::UnlistedLetter {
                    text: self.text(),
                    letter,
                    found: self.count(letter),
                });
            }
        }
        Ok(())
    }

    /// DR-8 common-centroid rule, in doubled integer coordinates
    pub fn check_centroid(&self) -> Result<(), PatternError> {
        let column_centre = self.columns - 1;
        let row_centre = self.rows() - 1;
        for letter in self.letters() {
            let (count, column_sum, row_sum) = self.doubled_sums(letter);
            for (axis, sum, centre) in [
                (Axis::Column, column_sum, column_centre),
                (Axis::Row, row_sum, row_centre),
            ] {
                if sum != count * centre {
                    return Err(PatternError::Centroid {
                        text: self.text(),
                        letter,
                        axis,
                        sum,
                        count,
                        centre,
                    });
                }
            }
        }
        Ok(())
    }

    pub fn accept(&self, counts: &[(char, usize)]) -> Result<(), PatternError> {
        self.check_counts(counts)?;
        self.check_centroid()
    }

    /// (count, sum of 2*column, sum of 2*row) for a letter
    pub fn doubled_sums(&self, letter: char) -> (usize, usize, usize) {
        self.units()
            .into_iter()
            .filter(|&(_, _, unit)| unit == letter)
            .fold(
                (0, 0, 0),
                |(count, column_sum, row_sum), (row, column, _)| {
                    (count + 1, column_sum + 2 * column, row_sum + 2 * row)
                },
            )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Pattern {
        Pattern::parse(text).unwrap()
    }

    #[test]
    fn abba_accepted() {
        assert_eq!(parse("ABBA").accept(&[('A', 2), ('B', 2)]), Ok(()));
    }

    #[test]
    fn abba_baab_accepted() {
        assert_eq!(parse("ABBA/BAAB").accept(&[('A', 4), ('B', 4)]), Ok(()));
    }

    #[test]
    fn ab_ba_accepted() {
        assert_eq!(parse("AB/BA").accept(&[('A', 2), ('B', 2)]), Ok(()));
    }

    #[test]
    fn aba_bab_rejected_by_centroid_rule() {
        let error = parse("ABA/BAB").accept(&[('A', 3), ('B', 3)]).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("\"ABA/BAB\""), "{message}");
        assert!(message.contains("centroid rule"), "{message}");
    }

    #[test]
    fn aabb_rejected() {
        let error = parse("AABB").accept(&[('A', 2), ('B', 2)]).unwrap_err();
        assert!(matches!(
            error,
            PatternError::Centroid {
                letter: 'A',
                axis: Axis::Column,
                sum: 2,
                count: 2,
                centre: 3,
                ..
            }
        ));
    }

    #[test]
    fn wrong_count_rejected() {
        let error = parse("ABBA").accept(&[('A', 2), ('B', 3)]).unwrap_err();
        assert!(matches!(
            error,
            PatternError::CountMismatch {
                letter: 'B',
                expected: 3,
                found: 2,
                ..
            }
        ));
    }

    #[test]
    fn extra_letter_in_counts_rejected() {
        let error = parse("ABBA")
            .accept(&[('A', 2), ('B', 2), ('C', 1)])
            .unwrap_err();
        assert!(matches!(
            error,
            PatternError::MissingLetter {
                letter: 'C',
                expected: 1,
                ..
            }
        ));
    }

    #[test]
    fn pattern_letter_missing_from_counts_rejected() {
        let error = parse("ABBA").accept(&[('A', 2)]).unwrap_err();
        assert!(matches!(
            error,
            PatternError::UnlistedLetter {
                letter: 'B',
                found: 2,
                ..
            }
        ));
    }

    #[test]
    fn duplicate_letter_in_counts_rejected() {
        let error = parse("ABBA")
            .accept(&[('A', 2), ('B', 2), ('A', 2)])
            .unwrap_err();
        assert!(matches!(
            error,
            PatternError::DuplicateLetter { letter: 'A', .. }
        ));
    }

    #[test]
    fn count_error_names_letter_and_counts() {
        let error = parse("ABBA").accept(&[('A', 2), ('B', 3)]).unwrap_err();
        assert_eq!(
            error.to_string(),
            "pattern \"ABBA\": unit count rule broken for B: pattern has 2 units, description asks for 3"
        );
    }

    #[test]
    fn empty_text_rejected() {
        assert!(matches!(
            Pattern::parse(""),
            Err(PatternError::Empty { .. })
        ));
    }

    #[test]
    fn empty_rows_rejected() {
        for text in ["AB//BA", "/AB", "AB/"] {
            assert!(
                matches!(Pattern::parse(text), Err(PatternError::EmptyRow { .. })),
                "{text}"
            );
        }
    }

    #[test]
    fn lowercase_rejected() {
        assert!(matches!(
            Pattern::parse("ab"),
            Err(PatternError::BadCharacter {
                character: 'a',
                row: 0,
                column: 0,
                ..
            })
        ));
    }

    #[test]
    fn whitespace_rejected() {
        assert!(matches!(
            Pattern::parse("A B"),
            Err(PatternError::BadCharacter {
                character: ' ',
                row: 0,
                column: 1,
                ..
            })
        ));
    }

    #[test]
    fn digit_rejected() {
        assert!(matches!(
            Pattern::parse("A1"),
            Err(PatternError::BadCharacter { character: '1', .. })
        ));
    }

    #[test]
    fn unequal_rows_rejected() {
        assert!(matches!(
            Pattern::parse("AB/ABC"),
            Err(PatternError::UnequalRows {
                row: 1,
                expected: 2,
                found: 3,
                ..
            })
        ));
    }

    #[test]
    fn interdigitated_row_passes_counts_fails_centroid() {
        let pattern = parse("ABAB");
        assert_eq!(pattern.check_counts(&[('A', 2), ('B', 2)]), Ok(()));
        assert!(matches!(
            pattern.check_centroid(),
            Err(PatternError::Centroid {
                letter: 'A',
                axis: Axis::Column,
                sum: 4,
                count: 2,
                centre: 3,
                ..
            })
        ));
    }

    #[test]
    fn one_unit_one_column_off_rejected() {
        let pattern = parse("ABBA/BABA");
        assert_eq!(pattern.check_counts(&[('A', 4), ('B', 4)]), Ok(()));
        assert!(matches!(
            pattern.check_centroid(),
            Err(PatternError::Centroid {
                letter: 'A',
                axis: Axis::Column,
                sum: 14,
                count: 4,
                centre: 3,
                ..
            })
        ));
    }

    #[test]
    fn units_row_major() {
        assert_eq!(
            parse("AB/BA").units(),
            vec![(0, 0, 'A'), (0, 1, 'B'), (1, 0, 'B'), (1, 1, 'A')]
        );
    }

    #[test]
    fn letters_first_appearance_order() {
        assert_eq!(parse("BAAB").letters(), vec!['B', 'A']);
    }

    #[test]
    fn shape_and_text() {
        let pattern = parse("ABBA/BAAB");
        assert_eq!((pattern.rows(), pattern.columns()), (2, 4));
        assert_eq!(pattern.letter(1, 0), 'B');
        assert_eq!(pattern.text(), "ABBA/BAAB");
    }

    #[test]
    fn doubled_sums_of_abba_baab() {
        let pattern = parse("ABBA/BAAB");
        assert_eq!(pattern.doubled_sums('A'), (4, 12, 4));
        assert_eq!(pattern.doubled_sums('C'), (0, 0, 0));
    }
}
