//! Liberty scanner: only what `lef-macro` needs, the cells and their pins.
//!
//! The text is split into tokens (identifiers/numbers, quoted strings,
//! `( ) { } : ; ,`), `/* */` and `//` comments and `\` line continuations are
//! dropped, and statements are read with the three Liberty forms:
//! `name : value ;` (simple attribute), `name ( args ) ;` (complex
//! attribute) and `name ( args ) { ... }` (group). A group's statements are
//! kept only where they matter: `cell (NAME)` groups, their direct `pin`,
//! `pg_pin` children (also under a `bus`/`bundle`), and a pin's `direction`.
//! Pins inside `test_cell` (scan views of flops) are not the cell's pins.
//! Anything that does not fit the grammar (unbalanced braces, a missing
//! `;`-less end, an unterminated string or comment) is an error `ARQ-0015`
//! naming the file and line.

use crate::error::{ArqError, ArqResult};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LibPin {
    pub name: String,
    /// `direction` as written, lower case (input, output, inout, internal).
    pub direction: Option<String>,
    /// A `pg_pin` (power/ground/well) rather than a `pin`.
    pub pg: bool,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LibCell {
    pub name: String,
    pub line: usize,
    pub pins: Vec<LibPin>,
}

#[derive(Debug, Clone)]
pub struct LibertyFile {
    pub path: PathBuf,
    pub library: String,
    pub cells: Vec<LibCell>,
}

impl LibertyFile {
    pub fn get(&self, name: &str) -> Option<&LibCell> {
        self.cells.iter().find(|c| c.name == name)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    P(char),
}

fn err(path: &Path, line: usize, msg: impl Into<String>) -> ArqError {
    ArqError::Liberty {
        path: path.to_path_buf(),
        line,
        msg: msg.into(),
    }
}

fn lex(text: &str, path: &Path) -> ArqResult<Vec<(usize, Tok)>> {
    let b = text.as_bytes();
    let mut out = Vec::new();
    let (mut i, mut line) = (0usize, 1usize);
    while i < b.len() {
        let c = b[i];
        match c {
            b'\n' => {
                line += 1;
                i += 1;
            }
            b' ' | b'\t' | b'\r' | b'\x0c' => i += 1,
            b'\\' => {
                // Line continuation: backslash, optional blanks, newline.
                let mut j = i + 1;
                while j < b.len() && (b[j] == b' ' || b[j] == b'\t' || b[j] == b'\r') {
                    j += 1;
                }
                if j < b.len() && b[j] == b'\n' {
                    line += 1;
                    i = j + 1;
                } else {
                    return Err(err(path, line, "stray `\\` (not a line continuation)"));
                }
            }
            b'/' if b.get(i + 1) == Some(&b'*') => {
                let start = line;
                i += 2;
                loop {
                    if i + 1 >= b.len() {
                        return Err(err(path, start, "unterminated comment `/*`"));
                    }
                    if b[i] == b'*' && b[i + 1] == b'/' {
                        i += 2;
                        break;
                    }
                    if b[i] == b'\n' {
                        line += 1;
                    }
                    i += 1;
                }
            }
            b'/' if b.get(i + 1) == Some(&b'/') => {
                while i < b.len() && b[i] != b'\n' {
                    i += 1;
                }
            }
            b'"' => {
                let start = line;
                let mut s = Vec::new();
                i += 1;
                loop {
                    match b.get(i) {
                        None => return Err(err(path, start, "unterminated string")),
                        Some(b'"') => {
                            i += 1;
                            break;
                        }
                        Some(b'\\') if i + 1 < b.len() => {
                            if b[i + 1] == b'\n' {
                                line += 1;
                            } else if b[i + 1] == b'\r' && b.get(i + 2) == Some(&b'\n') {
                                line += 1;
                                i += 1;
                            } else {
                                s.push(b[i + 1]);
                            }
                            i += 2;
                        }
                        Some(&ch) => {
                            if ch == b'\n' {
                                line += 1;
                            }
                            s.push(ch);
                            i += 1;
                        }
                    }
                }
                out.push((start, Tok::Str(String::from_utf8_lossy(&s).into_owned())));
            }
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                out.push((line, Tok::P(c as char)));
                i += 1;
            }
            _ => {
                let s = i;
                while i < b.len()
                    && !matches!(
                        b[i],
                        b' ' | b'\t'
                            | b'\r'
                            | b'\n'
                            | b'('
                            | b')'
                            | b'{'
                            | b'}'
                            | b':'
                            | b';'
                            | b','
                            | b'"'
                            | b'\\'
                    )
                    && !(b[i] == b'/' && matches!(b.get(i + 1), Some(b'*') | Some(b'/')))
                {
                    i += 1;
                }
                out.push((
                    line,
                    Tok::Word(String::from_utf8_lossy(&b[s..i]).into_owned()),
                ));
            }
        }
    }
    Ok(out)
}

/// What a group is, for deciding what to keep.
#[derive(Clone, Copy, PartialEq)]
enum Ctx {
    Top,
    Library,
    Cell,
    /// bus / bundle inside a cell: its pins are the cell's.
    Bus,
    Pin,
    Other,
}

struct Parser<'a> {
    toks: Vec<(usize, Tok)>,
    pos: usize,
    path: &'a Path,
    library: Option<String>,
    cells: Vec<LibCell>,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos).map(|t| &t.1)
    }
    fn line(&self) -> usize {
        self.toks
            .get(self.pos)
            .or(self.toks.last())
            .map(|t| t.0)
            .unwrap_or(1)
    }
    fn fail<T>(&self, msg: impl Into<String>) -> ArqResult<T> {
        Err(err(self.path, self.line(), msg))
    }

    /// Statements until `}` (inside a group) or end of file (top level).
    /// Returns the `direction` seen directly in this group.
    fn body(&mut self, ctx: Ctx, cell: &mut Option<LibCell>) -> ArqResult<Option<String>> {
        let mut direction = None;
        loop {
            let line = self.line();
            let name = match self.peek() {
                None if ctx == Ctx::Top => return Ok(direction),
                None => return self.fail("end of file inside a group (missing `}`)"),
                Some(Tok::P('}')) if ctx != Ctx::Top => {
                    self.pos += 1;
                    return Ok(direction);
                }
                Some(Tok::P(';')) => {
                    self.pos += 1;
                    continue;
                }
                Some(Tok::Word(w)) => w.clone(),
                Some(t) => {
                    return self.fail(format!(
                        "expected an attribute or group name, found {}",
                        show(t)
                    ))
                }
            };
            self.pos += 1;
            match self.peek() {
                Some(Tok::P(':')) => {
                    self.pos += 1;
                    let mut vals = Vec::new();
                    loop {
                        match self.peek() {
                            Some(Tok::P(';')) => {
                                self.pos += 1;
                                break;
                            }
                            // A missing `;` at the end of a line or before `}` is tolerated.
                            Some(Tok::P('}')) if !vals.is_empty() => break,
                            Some(Tok::Word(_)) | Some(Tok::Str(_))
                                if !vals.is_empty() && self.line() > line =>
                            {
                                break
                            }
                            Some(Tok::Word(v)) | Some(Tok::Str(v)) => {
                                vals.push(v.clone());
                                self.pos += 1;
                            }
                            Some(Tok::P(c @ ('(' | ')' | ','))) => {
                                vals.push(c.to_string());
                                self.pos += 1;
                            }
                            None => {
                                return Err(err(
                                    self.path,
                                    line,
                                    format!("attribute `{name}` has no end (missing `;`)"),
                                ))
                            }
                            Some(t) => {
                                return self
                                    .fail(format!("unexpected {} in attribute `{name}`", show(t)))
                            }
                        }
                    }
                    if vals.is_empty() {
                        return Err(err(
                            self.path,
                            line,
                            format!("attribute `{name}` has no value"),
                        ));
                    }
                    if name == "direction" && ctx == Ctx::Pin {
                        direction = Some(vals.join(" ").to_ascii_lowercase());
                    }
                }
                Some(Tok::P('(')) => {
                    self.pos += 1;
                    let mut args = Vec::new();
                    let mut depth = 0;
                    loop {
                        match self.peek() {
                            Some(Tok::P(')')) if depth == 0 => {
                                self.pos += 1;
                                break;
                            }
                            Some(Tok::P(')')) => depth -= 1,
                            Some(Tok::P('(')) => depth += 1,
                            Some(Tok::Word(v)) | Some(Tok::Str(v)) if depth == 0 => {
                                args.push(v.clone())
                            }
                            Some(Tok::P(',')) | Some(Tok::Word(_)) | Some(Tok::Str(_))
                            | Some(Tok::P(':')) => {}
                            None => {
                                return Err(err(
                                    self.path,
                                    line,
                                    format!("`{name}(` is not closed"),
                                ))
                            }
                            Some(t) => {
                                return self
                                    .fail(format!("unexpected {} in `{name}(...)`", show(t)))
                            }
                        }
                        self.pos += 1;
                    }
                    match self.peek() {
                        Some(Tok::P('{')) => {
                            self.pos += 1;
                            self.group(ctx, &name, args, line, cell)?;
                        }
                        Some(Tok::P(';')) => self.pos += 1,
                        // Complex attribute without `;` (seen in the wild).
                        _ => {}
                    }
                }
                Some(t) => {
                    return self.fail(format!(
                        "expected `:` or `(` after `{name}`, found {}",
                        show(t)
                    ))
                }
                None => return self.fail(format!("end of file after `{name}`")),
            }
        }
    }

    fn group(
        &mut self,
        ctx: Ctx,
        name: &str,
        args: Vec<String>,
        line: usize,
        cell: &mut Option<LibCell>,
    ) -> ArqResult<()> {
        let inner = match (ctx, name) {
            (Ctx::Top, "library") => {
                if self.library.is_some() {
                    return Err(err(self.path, line, "a second `library` group"));
                }
                self.library = Some(args.first().cloned().unwrap_or_default());
                Ctx::Library
            }
            (Ctx::Top, _) => {
                return Err(err(
                    self.path,
                    line,
                    format!("`{name}` group outside `library`"),
                ))
            }
            (Ctx::Library, "cell") => Ctx::Cell,
            (Ctx::Cell, "bus" | "bundle") => Ctx::Bus,
            (Ctx::Cell | Ctx::Bus, "pin" | "pg_pin") => Ctx::Pin,
            _ => Ctx::Other,
        };
        match inner {
            Ctx::Cell => {
                let Some(n) = args.first() else {
                    return Err(err(self.path, line, "`cell` group without a name"));
                };
                let mut c = Some(LibCell {
                    name: n.clone(),
                    line,
                    pins: Vec::new(),
                });
                self.body(Ctx::Cell, &mut c)?;
                self.cells.extend(c);
            }
            Ctx::Pin => {
                if args.is_empty() {
                    return Err(err(
                        self.path,
                        line,
                        format!("`{name}` group without a name"),
                    ));
                }
                let dir = self.body(Ctx::Pin, cell)?;
                if let Some(c) = cell.as_mut() {
                    for a in args {
                        c.pins.push(LibPin {
                            name: a,
                            direction: dir.clone(),
                            pg: name == "pg_pin",
                            line,
                        });
                    }
                }
            }
            _ => {
                self.body(inner, cell)?;
            }
        }
        Ok(())
    }
}

fn show(t: &Tok) -> String {
    match t {
        Tok::Word(w) => format!("`{w}`"),
        Tok::Str(s) => format!("\"{s}\""),
        Tok::P(c) => format!("`{c}`"),
    }
}

pub fn parse(text: &str, path: &Path) -> ArqResult<LibertyFile> {
    let toks = lex(text, path)?;
    let mut p = Parser {
        toks,
        pos: 0,
        path,
        library: None,
        cells: Vec::new(),
    };
    p.body(Ctx::Top, &mut None)?;
    let Some(library) = p.library else {
        return Err(err(path, 1, "no `library (...) {` group"));
    };
    Ok(LibertyFile {
        path: path.to_path_buf(),
        library,
        cells: p.cells,
    })
}

pub fn read(path: &Path) -> ArqResult<LibertyFile> {
    let bytes = std::fs::read(path).map_err(|e| ArqError::io(path, &e))?;
    parse(&String::from_utf8_lossy(&bytes), path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn p(text: &str) -> ArqResult<LibertyFile> {
        parse(text, Path::new("t.lib"))
    }

    const SMALL: &str = r#"/* header */
library ("L") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    voltage_map("VPWR", 1.80);
    lu_table_template ("t") { index_1("0.1, 0.2"); }
    cell ("INV") {
        area : 4.7952;
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin (Y) {
            direction : output; // unquoted
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("t") { values("0.1, 0.2", \
                    "0.3, 0.4"); }
            }
        }
    }
    cell (FF) {
        pin ("D") { direction : input; }
        test_cell () { pin ("D") { direction : input; } pin (Q) { direction : output; } }
        bus ("Q") { bus_type : "b"; pin ("Q[0]") { direction : output; } }
    }
}
"#;

    #[test]
    fn cells_pins_directions() {
        let l = p(SMALL).unwrap();
        assert_eq!(l.library, "L");
        assert_eq!(l.cells.len(), 2);
        let inv = l.get("INV").unwrap();
        assert_eq!(inv.line, 7);
        let names: Vec<(&str, Option<&str>, bool)> = inv
            .pins
            .iter()
            .map(|p| (p.name.as_str(), p.direction.as_deref(), p.pg))
            .collect();
        assert_eq!(
            names,
            [
                ("VPWR", None, true),
                ("A", Some("input"), false),
                ("Y", Some("output"), false)
            ]
        );
        assert_eq!(inv.pins[1].line, 10);
        // test_cell pins are not the cell's; bus member pins are.
        let ff = l.get("FF").unwrap();
        let names: Vec<&str> = ff.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["D", "Q[0]"]);
    }

    #[test]
    fn malformed_input_names_the_line() {
        let cases: &[(&str, usize, &str)] = &[
            ("library (L) {\n cell (A) {\n pin (X) {\n", 3, "missing `}`"),
            (
                "library (L) {\n cell (A) {\n pin (X) { direction : \"input; }\n}}\n",
                3,
                "unterminated string",
            ),
            ("library (L) {\n /* open\n", 2, "unterminated comment"),
            (
                "library (L) {\n cell (A) {\n pin (X) { direction input; }\n}}\n",
                3,
                "expected `:` or `(`",
            ),
            ("library (L) {\n}\n}\n", 3, "expected an attribute"),
            ("cell (A) { }\n", 1, "outside `library`"),
            ("/* nothing */\n", 1, "no `library"),
            ("library (L) {\n cell () { }\n}\n", 2, "without a name"),
        ];
        for (text, line, what) in cases {
            let e = p(text).unwrap_err();
            let ArqError::Liberty { line: l, .. } = &e else {
                panic!("{e}")
            };
            assert_eq!(*l, *line, "{text:?}: {e}");
            assert!(e.to_string().contains(what), "{text:?}: {e}");
            assert!(
                e.to_string()
                    .starts_with(&format!("ARQ-0015 t.lib:{line}:")),
                "{e}"
            );
        }
    }

    #[test]
    fn missing_semicolon_at_line_end_is_tolerated() {
        let l = p("library (L) {\n cell (A) {\n pin (X) {\n direction : input\n capacitance : 1\n }\n }\n}\n").unwrap();
        assert_eq!(l.cells[0].pins[0].direction.as_deref(), Some("input"));
    }
}
