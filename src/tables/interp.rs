use anyhow::{bail, Result};

/// A lookup table as Liberty holds it: rows over index_1, columns over index_2.
/// A one-dimensional table has an empty index_2 and one value per row.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn interval(index: &[f64], x: f64) -> Result<(usize, f64)> {
    if index.len() < 2 {
        bail!("an index needs two points to interpolate, it has {}", index.len());
    }
    if index.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the index {index:?} is not strictly increasing");
    }
    let last = index.len() - 1;
    if x < index[0] || x > index[last] {
        bail!("{x} lies outside the index {} to {}", index[0], index[last]);
    }
    let lower = index.partition_point(|point| *point <= x).saturating_sub(1).min(last - 1);
    Ok((lower, (x - index[lower]) / (index[lower + 1] - index[lower])))
}

impl Table {
    pub fn check(&self) -> Result<()> {
        if self.values.len() != self.index_1.len() {
            bail!("the table has {} rows for {} index_1 points", self.values.len(), self.index_1.len());
        }
        let width = self.index_2.len().max(1);
        if let Some(row) = self.values.iter().find(|row| row.len() != width) {
            bail!("a table row has {} values where {width} are needed", row.len());
        }
        if self.values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("the table holds a value that is not finite");
        }
        Ok(())
    }

    /// Bilinear interpolation inside the table; a point outside it is an error.
    pub fn at(&self, x: f64, y: f64) -> Result<f64> {
        self.check()?;
        let (i, u) = interval(&self.index_1, x)?;
        if self.index_2.is_empty() {
            return Ok(self.values[i][0] * (1.0 - u) + self.values[i + 1][0] * u);
        }
        let (j, v) = interval(&self.index_2, y)?;
        let row = |r: usize| self.values[r][j] * (1.0 - v) + self.values[r][j + 1] * v;
        Ok(row(i) * (1.0 - u) + row(i + 1) * u)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners that all differ, so a swapped axis or weight shows
    fn table() -> Table {
        Table {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 50.0],
            values: vec![vec![1.0, 3.0, 7.0], vec![2.0, 5.0, 13.0], vec![4.0, 11.0, 29.0]],
        }
    }

    #[test]
    fn on_grid() {
        assert_eq!(table().at(2.0, 20.0).unwrap(), 5.0);
        assert_eq!(table().at(4.0, 50.0).unwrap(), 29.0);
        assert_eq!(table().at(1.0, 10.0).unwrap(), 1.0);
    }

    #[test]
    fn off_grid_in_both_axes() {
        // x = 1.5 (u = 0.5), y = 12.5 (v = 0.25): rows give 1.5 and 2.75, so 2.125
        assert!((table().at(1.5, 12.5).unwrap() - 2.125).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_the_last_interval() {
        // x = 3 (u = 0.5 of 2..4), y = 40 (v = 2/3 of 20..50)
        // row 2 gives 5 + 8 * 2/3, row 3 gives 11 + 18 * 2/3
        let expected = 0.5 * (5.0 + 8.0 * 2.0 / 3.0) + 0.5 * (11.0 + 18.0 * 2.0 / 3.0);
        assert!((table().at(3.0, 40.0).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn axes_are_not_swapped() {
        // one step along index_1 alone and along index_2 alone
        assert!((table().at(1.5, 10.0).unwrap() - 1.5).abs() < 1e-12);
        assert!((table().at(1.0, 15.0).unwrap() - 2.0).abs() < 1e-12);
    }

    #[test]
    fn one_dimension() {
        let line = Table { index_1: vec![1.0, 2.0, 4.0], index_2: vec![], values: vec![vec![3.0], vec![5.0], vec![11.0]] };
        assert!((line.at(3.0, 0.0).unwrap() - 8.0).abs() < 1e-12);
        assert!((line.at(1.25, 0.0).unwrap() - 3.5).abs() < 1e-12);
    }

    #[test]
    fn outside_or_garbled_fails() {
        assert!(table().at(0.99, 20.0).is_err());
        assert!(table().at(2.0, 50.01).is_err());
        let mut broken = table();
        broken.values[1].pop();
        assert!(broken.at(2.0, 20.0).is_err());
        let mut unsorted = table();
        unsorted.index_1 = vec![1.0, 4.0, 2.0];
        assert!(unsorted.at(2.0, 20.0).is_err());
    }
}
