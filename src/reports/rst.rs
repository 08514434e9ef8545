/// A reStructuredText simple table, each column as wide as its widest entry.
pub fn table(head: &[&str], rows: &[Vec<String>]) -> String {
    let mut widths: Vec<usize> = head.iter().map(|title| title.chars().count()).collect();
    for row in rows {
        for (width, cell) in widths.iter_mut().zip(row) {
            *width = (*width).max(cell.chars().count());
        }
    }
    let rule = widths.iter().map(|width| "=".repeat(*width)).collect::<Vec<_>>().join("  ");
    let line = |cells: &[&str]| -> String {
        cells.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect::<Vec<_>>().join("  ").trim_end().to_string()
    };
    let mut text = format!("{rule}\n{}\n{rule}\n", line(head));
    for row in rows {
        text.push_str(&line(&row.iter().map(String::as_str).collect::<Vec<_>>()));
        text.push('\n');
    }
    text.push_str(&rule);
    text.push('\n');
    text
}

/// A section title underlined with `mark`.
pub fn heading(text: &str, mark: char) -> String {
    format!("{text}\n{}\n\n", mark.to_string().repeat(text.chars().count()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn columns_line_up_on_their_widest_entry() {
        let text = table(&["cell", "share"], &[vec!["inv_8".into(), "−0.5".into()], vec!["a21oi_2".into(), "1".into()]]);
        assert_eq!(text, "=======  =====\ncell     share\n=======  =====\ninv_8    −0.5\na21oi_2  1\n=======  =====\n");
        assert_eq!(heading("Cost", '-'), "Cost\n----\n\n");
    }
}
