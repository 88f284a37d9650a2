// ==============================================================================
// liberty_reader.rs  Liberty groups, attributes and table lookup
// ==============================================================================

use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, Value)>,
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Punct(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() || c == '\\' {
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                match chars.get(i) {
                    None => return Err(format!("line {start}: comment never ends")),
                    Some('*') if chars.get(i + 1) == Some(&'/') => {
                        i += 2;
                        break;
                    }
                    Some('\n') => line += 1,
                    _ => {}
                }
                i += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut value = String::new();
            i += 1;
            loop {
                match chars.get(i) {
                    None => return Err(format!("line {start}: string never ends")),
                    Some('"') => break,
                    Some('\\') if chars.get(i + 1) == Some(&'\n') => {
                        line += 1;
                        i += 1;
                    }
                    Some(&ch) => {
                        if ch == '\n' {
                            line += 1;
                        }
                        value.push(ch);
                    }
                }
                i += 1;
            }
            i += 1;
            out.push((Token::Text(value), start));
        } else if "(){}:;,".contains(c) {
            out.push((Token::Punct(c), line));
            i += 1;
        } else {
            let mut word = String::new();
            while let Some(&ch) = chars.get(i) {
                if ch.is_whitespace() || "(){}:;,\"".contains(ch) {
                    break;
                }
                word.push(ch);
                i += 1;
            }
            out.push((Token::Word(word), line));
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(t, _)| t)
    }

    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map(|(_, l)| *l).unwrap_or(0)
    }

    fn next(&mut self) -> Result<Token, String> {
        let token = self.tokens.get(self.at).map(|(t, _)| t.clone()).ok_or("the file ends inside a group")?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, punct: char) -> Result<(), String> {
        let line = self.line();
        match self.next()? {
            Token::Punct(p) if p == punct => Ok(()),
            other => Err(format!("line {line}: expected '{punct}', found {other:?}")),
        }
    }

    fn word(&mut self) -> Result<String, String> {
        let line = self.line();
        match self.next()? {
            Token::Word(w) | Token::Text(w) => Ok(w),
            other => Err(format!("line {line}: expected a name, found {other:?}")),
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>, String> {
        self.expect('(')?;
        let mut args = Vec::new();
        loop {
            match self.peek() {
                Some(Token::Punct(')')) => {
                    self.at += 1;
                    return Ok(args);
                }
                Some(Token::Punct(',')) => self.at += 1,
                _ => args.push(self.word()?),
            }
        }
    }

    /// A group whose name has been read.
    fn group(&mut self, kind: String) -> Result<Group, String> {
        let args = self.arguments()?;
        self.expect('{')?;
        let mut group = Group { kind, args, attributes: Vec::new(), groups: Vec::new() };
        loop {
            if let Some(Token::Punct('}')) = self.peek() {
                self.at += 1;
                return Ok(group);
            }
            let line = self.line();
            let name = self.word()?;
            match self.peek() {
                Some(Token::Punct(':')) => {
                    self.at += 1;
                    let value = self.word()?;
                    if let Some(Token::Punct(';')) = self.peek() {
                        self.at += 1;
                    }
                    group.attributes.push((name, Value::Simple(value)));
                }
                Some(Token::Punct('(')) => {
                    let save = self.at;
                    let args = self.arguments()?;
                    match self.peek() {
                        Some(Token::Punct('{')) => {
                            self.at = save;
                            group.groups.push(self.group(name)?);
                        }
                        _ => {
                            if let Some(Token::Punct(';')) = self.peek() {
                                self.at += 1;
                            }
                            group.attributes.push((name, Value::Complex(args)));
                        }
                    }
                }
                other => return Err(format!("line {line}: {name} is followed by {other:?}")),
            }
        }
    }
}

pub fn parse(text: &str) -> Result<Group, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let kind = parser.word()?;
    let library = parser.group(kind)?;
    if parser.at != parser.tokens.len() {
        return Err(format!("line {}: text after the library group", parser.line()));
    }
    if library.kind != "library" {
        return Err(format!("the file holds a {} group, not a library", library.kind));
    }
    Ok(library)
}

pub fn read(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

impl Group {
    pub fn name(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn group(&self, kind: &str, name: &str) -> Result<&Group, String> {
        self.groups.iter().find(|g| g.kind == kind && g.name() == name).ok_or_else(|| format!("{} {}: no {kind} ({name})", self.kind, self.name()))
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find_map(|(n, v)| match v {
            Value::Simple(s) if n == name => Some(s.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find_map(|(n, v)| match v {
            Value::Complex(args) if n == name => Some(args.as_slice()),
            _ => None,
        })
    }

    pub fn number(&self, name: &str) -> Result<f64, String> {
        let text = self.simple(name).ok_or_else(|| format!("{} {}: no {name}", self.kind, self.name()))?;
        text.parse().map_err(|_| format!("{} {}: {name} '{text}' is not a number", self.kind, self.name()))
    }

    /// The first timing group of this pin whose related_pin and timing_type match.
    pub fn timing(&self, related: &str, timing_type: &str) -> Result<&Group, String> {
        self.groups_of("timing")
            .find(|t| t.simple("related_pin") == Some(related) && t.simple("timing_type").unwrap_or("combinational") == timing_type)
            .ok_or_else(|| format!("pin {}: no {timing_type} timing from {related}", self.name()))
    }
}

fn numbers(text: &str) -> Result<Vec<f64>, String> {
    text.split(',').map(|w| w.trim().parse::<f64>().map_err(|_| format!("'{}' is not a number", w.trim()))).collect()
}

/// A two-dimensional table, index_1 down the rows and index_2 across.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn from_group(group: &Group) -> Result<Table, String> {
        let label = format!("{} ({})", group.kind, group.name());
        let index = |name: &str| -> Result<Vec<f64>, String> {
            let args = group.complex(name).ok_or_else(|| format!("{label}: no {name}"))?;
            numbers(&args.join(",")).map_err(|e| format!("{label}: {name}: {e}"))
        };
        let index_1 = index("index_1")?;
        let rows = group.complex("values").ok_or_else(|| format!("{label}: no values"))?;
        let mut values: Vec<Vec<f64>> = rows.iter().map(|r| numbers(r)).collect::<Result<_, _>>().map_err(|e| format!("{label}: {e}"))?;
        // a table of index_1 alone is one row along it, kept here as a column
        let index_2 = match group.complex("index_2") {
            Some(_) => index("index_2")?,
            None if values.len() == 1 => {
                values = values.remove(0).into_iter().map(|v| vec![v]).collect();
                vec![0.0]
            }
            None => return Err(format!("{label}: no index_2, and the values are not one row")),
        };
        if values.len() != index_1.len() || values.iter().any(|r| r.len() != index_2.len()) {
            return Err(format!("{label}: values do not fill {} by {}", index_1.len(), index_2.len()));
        }
        for axis in [&index_1, &index_2] {
            if axis.windows(2).any(|w| w[1] <= w[0]) {
                return Err(format!("{label}: an index does not rise"));
            }
        }
        Ok(Table { index_1, index_2, values })
    }

    /// Bilinear interpolation; a point off the table is refused, not extrapolated. A
    /// table of index_1 alone is read with y = 0.
    pub fn at(&self, x: f64, y: f64) -> Result<f64, String> {
        let (i, u) = locate(&self.index_1, x).ok_or_else(|| format!("{x} lies outside index_1"))?;
        let (j, v) = locate(&self.index_2, y).ok_or_else(|| format!("{y} lies outside index_2"))?;
        let value = |a: usize, b: usize| self.values[a][b];
        let (i1, j1) = ((i + 1).min(self.index_1.len() - 1), (j + 1).min(self.index_2.len() - 1));
        Ok((1.0 - u) * (1.0 - v) * value(i, j) + u * (1.0 - v) * value(i1, j) + (1.0 - u) * v * value(i, j1) + u * v * value(i1, j1))
    }
}

impl Table {
    /// Linear interpolation along a table of index_1 alone; a table of two indices
    /// is refused.
    pub fn along(&self, x: f64) -> Result<f64, String> {
        match self.index_2.as_slice() {
            [y] => self.at(x, *y),
            _ => Err(format!("a table of {} by {} values is not one of index_1 alone", self.index_1.len(), self.index_2.len())),
        }
    }
}

/// The interval of a rising axis that holds x, and x's share of the way along it.
fn locate(axis: &[f64], x: f64) -> Option<(usize, f64)> {
    let tolerance = 1e-9 * axis.last()?.abs().max(1.0);
    if x < axis[0] - tolerance || x > axis[axis.len() - 1] + tolerance {
        return None;
    }
    if axis.len() == 1 {
        return Some((0, 0.0));
    }
    let i = axis.windows(2).position(|w| x <= w[1] + tolerance).unwrap_or(axis.len() - 2);
    let share = ((x - axis[i]) / (axis[i + 1] - axis[i])).clamp(0.0, 1.0);
    Some((i, share))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"/* header */
library (demo) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (inv) {
    area : 3.6288;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (T) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
    }
  }
}
"#;

    #[test]
    fn reads_groups_and_attributes() {
        let library = parse(SAMPLE).unwrap();
        assert_eq!(library.name(), "demo");
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1", "pf"]);
        let cell = library.group("cell", "inv").unwrap();
        assert_eq!(cell.number("area").unwrap(), 3.6288);
        let pin = cell.group("pin", "Y").unwrap();
        assert_eq!(pin.simple("function"), Some("!A"));
        assert!(cell.group("pin", "Z").is_err());
        let timing = pin.timing("A", "combinational").unwrap();
        let table = Table::from_group(timing.group("cell_rise", "T").unwrap()).unwrap();
        assert_eq!(table.values, [[1.0, 2.0], [3.0, 4.0]]);
    }

    #[test]
    fn lookup_interpolates_and_refuses_points_off_the_table() {
        let table = Table { index_1: vec![0.1, 0.3], index_2: vec![0.001, 0.011], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] };
        assert_eq!(table.at(0.1, 0.001).unwrap(), 1.0);
        assert_eq!(table.at(0.3, 0.011).unwrap(), 4.0);
        assert!((table.at(0.2, 0.006).unwrap() - 2.5).abs() < 1e-12);
        // the two axes in both orders, so a swapped index shows
        assert!((table.at(0.3, 0.001).unwrap() - 3.0).abs() < 1e-12);
        assert!((table.at(0.1, 0.011).unwrap() - 2.0).abs() < 1e-12);
        assert!(table.at(0.05, 0.001).is_err());
        assert!(table.at(0.1, 0.02).is_err());
    }

    #[test]
    fn a_table_of_one_index_is_a_column() {
        let library = |values: &str| parse(&format!("library (l) {{ t (m) {{ index_1 (\"0.1, 0.3, 0.5\"); values ({values}); }} }}")).unwrap();
        let group = |values: &str| library(values).group("t", "m").unwrap().clone();
        let table = Table::from_group(&group("\"1, 2, 4\"")).unwrap();
        assert_eq!(table.index_2, [0.0]);
        assert_eq!(table.values, [[1.0], [2.0], [4.0]]);
        assert!((table.at(0.4, 0.0).unwrap() - 3.0).abs() < 1e-12);
        assert!((table.along(0.4).unwrap() - 3.0).abs() < 1e-12);
        let square = Table { index_1: vec![0.1, 0.3], index_2: vec![0.1, 0.3], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] };
        assert!(square.along(0.2).unwrap_err().contains("2 by 2"));
        assert!(Table::from_group(&group("\"1, 2\"")).is_err());
        assert!(Table::from_group(&group("\"1, 2, 4\", \"1, 2, 4\"")).is_err());
    }

    #[test]
    fn garbled_files_fail() {
        assert!(parse("").is_err());
        assert!(parse("library (x) {").is_err());
        assert!(parse("library (x) { a : 1; } }").is_err());
        assert!(parse("cell (x) { }").is_err());
        assert!(parse("library (x) { /* open").is_err());
        assert!(parse("library (x) { a : \"open }").is_err());
        assert!(parse("library (x) { a b ; }").is_err());
        let bad_values = SAMPLE.replace("\"3, 4\"", "\"3\"");
        let library = parse(&bad_values).unwrap();
        let timing = library.group("cell", "inv").unwrap().group("pin", "Y").unwrap().timing("A", "combinational").unwrap();
        assert!(Table::from_group(timing.group("cell_rise", "T").unwrap()).is_err());
        assert!(read(Path::new("/nonexistent/x.lib")).is_err());
    }

    #[test]
    fn reads_the_kit_library() {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
        let path = Path::new(&pdk).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let library = read(&path).unwrap();
        let cell = library.group("cell", "sg13g2_inv_1").unwrap();
        let timing = cell.group("pin", "Y").unwrap().timing("A", "combinational").unwrap();
        let rise = Table::from_group(timing.group("cell_rise", "TIMING_DELAY_7x7ds1").unwrap()).unwrap();
        assert_eq!(rise.values[0][0], 0.0205647);
    }
}
