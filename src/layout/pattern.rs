/// a common-centroid order of one row, such as "D A B B A D"
///
/// Each letter is a unit of two fingers around a drain, with a source on each side, so
/// neighbouring units share their sources. D is a dummy finger on the rail.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pattern {
    /// dummy fingers at the left end
    pub left_dummies: usize,
    /// the matched units from left to right
    pub units: Vec<char>,
    /// dummy fingers at the right end
    pub right_dummies: usize,
}

impl Pattern {
    pub const DUMMY: char = 'D';

    pub fn parse(text: &str) -> Result<Pattern, String> {
        let mut tokens = Vec::new();
        for token in text.split_whitespace() {
            let mut chars = token.chars();
            match (chars.next(), chars.next()) {
                (Some(c), None) if c.is_ascii_uppercase() => tokens.push(c),
                _ => return Err(format!("pattern '{text}': token '{token}' is not one capital letter")),
            }
        }
        let left_dummies = tokens.iter().take_while(|&&c| c == Self::DUMMY).count();
        let right_dummies = tokens.iter().rev().take_while(|&&c| c == Self::DUMMY).count();
        if left_dummies == 0 || right_dummies == 0 || left_dummies == tokens.len() {
            return Err(format!("pattern '{text}' needs dummies at both ends and units between"));
        }
        let units: Vec<char> = tokens[left_dummies..tokens.len() - right_dummies].to_vec();
        if units.contains(&Self::DUMMY) {
            return Err(format!("pattern '{text}' has a dummy between its units"));
        }
        Ok(Pattern {
            left_dummies,
            units,
            right_dummies,
        })
    }

    pub fn count(&self, letter: char) -> usize {
        self.units.iter().filter(|&&c| c == letter).count()
    }

    /// the device letters in order of first appearance
    pub fn letters(&self) -> Vec<char> {
        let mut letters = Vec::new();
        for &c in &self.units {
            if !letters.contains(&c) {
                letters.push(c);
            }
        }
        letters
    }

    /// sum of unit positions and count for one letter; the centroid is their ratio
    fn moment(&self, letter: char) -> (i64, i64) {
        let positions: Vec<i64> = self
            .units
            .iter()
            .enumerate()
            .filter(|&(_, &c)| c == letter)
            .map(|(i, _)| i as i64)
            .collect();
        (positions.iter().sum(), positions.len() as i64)
    }

    /// every letter must have the same centroid, compared without rounding
    pub fn check_centroids(&self) -> Result<(), String> {
        let letters = self.letters();
        let (first_sum, first_count) = self.moment(letters[0]);
        for &letter in &letters[1..] {
            let (sum, count) = self.moment(letter);
            if sum * first_count != first_sum * count {
                return Err(format!(
                    "pattern {}: centroid of {} is {:.2} but centroid of {} is {:.2}",
                    self,
                    letter,
                    sum as f64 / count as f64,
                    letters[0],
                    first_sum as f64 / first_count as f64
                ));
            }
        }
        Ok(())
    }
}

impl std::fmt::Display for Pattern {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        let mut tokens = vec![Self::DUMMY; self.left_dummies];
        tokens.extend(&self.units);
        tokens.extend(vec![Self::DUMMY; self.right_dummies]);
        let text: Vec<String> = tokens.iter().map(|c| c.to_string()).collect();
        write!(f, "{}", text.join(" "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_ends_and_units() {
        let p = Pattern::parse("D A B B A D").unwrap();
        assert_eq!(p.left_dummies, 1);
        assert_eq!(p.right_dummies, 1);
        assert_eq!(p.units, vec!['A', 'B', 'B', 'A']);
        assert_eq!(p.to_string(), "D A B B A D");
    }

    #[test]
    fn matched_patterns_share_a_centroid() {
        for text in ["D A B B A D", "D D A B C E E C B A D D", "D A B A B B A B A D"] {
            Pattern::parse(text).unwrap().check_centroids().unwrap();
        }
    }

    #[test]
    fn broken_centroid_is_refused() {
        let p = Pattern::parse("D A A B B D").unwrap();
        let error = p.check_centroids().unwrap_err();
        assert!(error.contains("centroid of B is 2.50 but centroid of A is 0.50"), "{error}");
    }

    #[test]
    fn centroid_off_by_one_unit_of_four_is_refused() {
        assert!(Pattern::parse("D A B A B D").unwrap().check_centroids().is_err());
        assert!(Pattern::parse("D B A B A D").unwrap().check_centroids().is_err());
    }

    #[test]
    fn garbled_patterns_are_refused() {
        for text in ["A B B A", "D A B B A", "D A D B D", "D a B B a D", "D AB BA D", "D D", ""] {
            assert!(Pattern::parse(text).is_err(), "{text}");
        }
    }
}
