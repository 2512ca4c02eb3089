//! Verilog module/port scanner: each `module NAME (...)` with its ports and,
//! where declared, their directions. Not a Verilog parser: bodies are skipped
//! except for `input`/`output`/`inout` declarations (non-ANSI port lists).
//!
//! Preprocessor: every branch of `ifdef/`ifndef/`elsif/`else is read (so the
//! power ports under `ifdef USE_POWER_PINS` are ports); the branches only
//! have to balance. `define, `include, `timescale, `default_nettype, `undef
//! lines are skipped. A module defined in two branches (the kit's FUNCTIONAL
//! and behavioural models) is one module with the union of its ports.
//! `primitive ... endprimitive` (UDPs) and `function`/`task` bodies are
//! skipped. Malformed input (a module without a name, port list or `;`, a
//! missing `endmodule`, unbalanced `ifdef/`endif, an unterminated comment or
//! string) is an error `ARQ-0016` naming the file and line.

use crate::error::{ArqError, ArqResult};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    /// input, output or inout, when declared.
    pub direction: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Module {
    pub name: String,
    pub line: usize,
    pub ports: Vec<Port>,
}

impl Module {
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }
}

#[derive(Debug, Clone)]
pub struct VerilogFile {
    pub path: PathBuf,
    pub modules: Vec<Module>,
}

impl VerilogFile {
    pub fn get(&self, name: &str) -> Option<&Module> {
        self.modules.iter().find(|m| m.name == name)
    }
}

fn err(path: &Path, line: usize, msg: impl Into<String>) -> ArqError {
    ArqError::Verilog {
        path: path.to_path_buf(),
        line,
        msg: msg.into(),
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Id(String),
    P(char),
}

const DIRS: &[&str] = &["input", "output", "inout"];

fn is_id_start(c: u8) -> bool {
    c.is_ascii_alphabetic() || c == b'_'
}
fn is_id(c: u8) -> bool {
    c.is_ascii_alphanumeric() || c == b'_' || c == b'$'
}

/// Tokens with comments, strings, numbers and directives removed; checks
/// that `ifdef/`endif balance.
fn lex(text: &str, path: &Path) -> ArqResult<Vec<(usize, Tok)>> {
    let b = text.as_bytes();
    let mut out = Vec::new();
    let (mut i, mut line) = (0usize, 1usize);
    let mut conds: Vec<usize> = Vec::new();
    let skip_line = |i: &mut usize, line: &mut usize| {
        // To the end of the line, following `\` continuations.
        while *i < b.len() && b[*i] != b'\n' {
            if b[*i] == b'\\' && b.get(*i + 1) == Some(&b'\n') {
                *line += 1;
                *i += 1;
            }
            *i += 1;
        }
    };
    while i < b.len() {
        let c = b[i];
        match c {
            b'\n' => {
                line += 1;
                i += 1;
            }
            _ if c.is_ascii_whitespace() => i += 1,
            b'/' if b.get(i + 1) == Some(&b'/') => skip_line(&mut i, &mut line),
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
            b'"' => {
                let start = line;
                i += 1;
                loop {
                    match b.get(i) {
                        None | Some(b'\n') => return Err(err(path, start, "unterminated string")),
                        Some(b'\\') => i += 2,
                        Some(b'"') => {
                            i += 1;
                            break;
                        }
                        _ => i += 1,
                    }
                }
            }
            b'`' => {
                let s = i + 1;
                i += 1;
                while i < b.len() && is_id(b[i]) {
                    i += 1;
                }
                let d = &text[s..i];
                match d {
                    "ifdef" | "ifndef" => {
                        conds.push(line);
                        skip_line(&mut i, &mut line);
                    }
                    "elsif" | "else" | "endif" => {
                        if conds.is_empty() {
                            return Err(err(path, line, format!("`{d} without `ifdef")));
                        }
                        if d == "endif" {
                            conds.pop();
                        }
                        if d == "elsif" {
                            skip_line(&mut i, &mut line);
                        }
                    }
                    "define"
                    | "undef"
                    | "include"
                    | "timescale"
                    | "default_nettype"
                    | "resetall"
                    | "celldefine"
                    | "endcelldefine"
                    | "unconnected_drive"
                    | "nounconnected_drive"
                    | "pragma"
                    | "line" => skip_line(&mut i, &mut line),
                    "" => return Err(err(path, line, "stray backtick")),
                    // A macro use: `NAME stands for some text; treat as an identifier.
                    _ => out.push((line, Tok::Id(format!("`{d}")))),
                }
            }
            b'\\' => {
                // Escaped identifier: up to white space.
                let s = i + 1;
                i += 1;
                while i < b.len() && !b[i].is_ascii_whitespace() {
                    i += 1;
                }
                out.push((line, Tok::Id(text[s..i].to_string())));
            }
            _ if is_id_start(c) => {
                let s = i;
                while i < b.len() && is_id(b[i]) {
                    i += 1;
                }
                out.push((line, Tok::Id(text[s..i].to_string())));
            }
            _ if c.is_ascii_digit() || c == b'\'' => {
                // Numbers (1'b0, 8'hFF, 0.5, 1e-3): dropped.
                i += 1;
                while i < b.len()
                    && (b[i].is_ascii_alphanumeric() || matches!(b[i], b'\'' | b'.' | b'_'))
                {
                    i += 1;
                }
                out.push((line, Tok::P('0')));
            }
            _ => {
                let ch = text[i..].chars().next().unwrap_or('?');
                out.push((line, Tok::P(ch)));
                i += ch.len_utf8();
            }
        }
    }
    if let Some(l) = conds.last() {
        return Err(err(path, *l, "`ifdef without `endif"));
    }
    Ok(out)
}

pub fn parse(text: &str, path: &Path) -> ArqResult<VerilogFile> {
    let t = lex(text, path)?;
    let mut modules: Vec<Module> = Vec::new();
    let id = |k: usize| match t.get(k) {
        Some((_, Tok::Id(s))) => Some(s.as_str()),
        _ => None,
    };
    let p = |k: usize| match t.get(k) {
        Some((_, Tok::P(c))) => Some(*c),
        _ => None,
    };
    let line_at = |k: usize| t.get(k).or(t.last()).map(|x| x.0).unwrap_or(1);
    // Index just past the `)` that closes the `(` at k.
    let close = |k: usize| -> ArqResult<usize> {
        let mut depth = 0usize;
        let mut j = k;
        while j < t.len() {
            match p(j) {
                Some('(') => depth += 1,
                Some(')') => {
                    depth -= 1;
                    if depth == 0 {
                        return Ok(j + 1);
                    }
                }
                _ => {}
            }
            if matches!(id(j), Some("endmodule") | Some("module")) {
                break;
            }
            j += 1;
        }
        Err(err(path, line_at(k), "`(` is not closed"))
    };
    let mut k = 0;
    while k < t.len() {
        match id(k) {
            Some("module") | Some("macromodule") => {}
            Some("primitive") => {
                let start = line_at(k);
                while k < t.len() && id(k) != Some("endprimitive") {
                    k += 1;
                }
                if k == t.len() {
                    return Err(err(path, start, "`primitive` without `endprimitive`"));
                }
                k += 1;
                continue;
            }
            Some("endmodule") => return Err(err(path, line_at(k), "`endmodule` without `module`")),
            _ => {
                k += 1;
                continue;
            }
        }
        let mline = line_at(k);
        k += 1;
        let name = match id(k) {
            Some(n) if !n.starts_with('`') => n.to_string(),
            _ => return Err(err(path, line_at(k), "`module` without a name")),
        };
        k += 1;
        if p(k) == Some('#') {
            if p(k + 1) != Some('(') {
                return Err(err(
                    path,
                    line_at(k),
                    format!("module {name}: `#` without a parameter list"),
                ));
            }
            k = close(k + 1)?;
        }
        let mut ports: Vec<Port> = Vec::new();
        if p(k) == Some('(') {
            let end = close(k)?;
            // Items between depth-0 commas.
            let mut dir: Option<String> = None;
            let mut item: Vec<usize> = Vec::new();
            let mut depth = 0usize;
            let flush = |item: &mut Vec<usize>, dir: &mut Option<String>| {
                let mut last = None;
                let mut d = 0usize;
                let mut dot = false;
                for &j in item.iter() {
                    match (&t[j].1, d) {
                        (Tok::P('[') | Tok::P('('), _) => d += 1,
                        (Tok::P(']') | Tok::P(')'), _) => d = d.saturating_sub(1),
                        (Tok::P('.'), 0) => dot = true,
                        (Tok::P('='), 0) => break,
                        (Tok::Id(s), 0) if DIRS.contains(&s.as_str()) => *dir = Some(s.clone()),
                        (Tok::Id(s), 0) => {
                            last = Some(s.clone());
                            if dot {
                                break;
                            }
                        }
                        _ => {}
                    }
                }
                item.clear();
                last
            };
            for j in k + 1..end - 1 {
                match p(j) {
                    Some('(') | Some('[') | Some('{') => depth += 1,
                    Some(')') | Some(']') | Some('}') => depth = depth.saturating_sub(1),
                    Some(',') if depth == 0 => {
                        if let Some(n) = flush(&mut item, &mut dir) {
                            ports.push(Port {
                                name: n,
                                direction: dir.clone(),
                            });
                        }
                        continue;
                    }
                    _ => {}
                }
                item.push(j);
            }
            if let Some(n) = flush(&mut item, &mut dir) {
                ports.push(Port {
                    name: n,
                    direction: dir.clone(),
                });
            }
            k = end;
        }
        if p(k) != Some(';') {
            return Err(err(
                path,
                line_at(k),
                format!("module {name}: expected `;` after the port list"),
            ));
        }
        k += 1;
        // Body: declarations until endmodule.
        loop {
            match id(k) {
                None if k >= t.len() => {
                    return Err(err(
                        path,
                        mline,
                        format!("module {name} has no `endmodule`"),
                    ))
                }
                Some("endmodule") => {
                    k += 1;
                    break;
                }
                Some("module") | Some("macromodule") => {
                    return Err(err(
                        path,
                        line_at(k),
                        format!("`module` inside module {name} (missing `endmodule`?)"),
                    ))
                }
                Some(kw @ ("function" | "task")) => {
                    let end = if kw == "function" {
                        "endfunction"
                    } else {
                        "endtask"
                    };
                    while k < t.len() && id(k) != Some(end) && id(k) != Some("endmodule") {
                        k += 1;
                    }
                    if id(k) == Some(end) {
                        k += 1;
                    }
                }
                Some(d) if DIRS.contains(&d) => {
                    let d = d.to_string();
                    k += 1;
                    let mut depth = 0usize;
                    let mut last: Option<String> = None;
                    let mut names = Vec::new();
                    while k < t.len() && p(k) != Some(';') {
                        match (&t[k].1, depth) {
                            (Tok::P('[') | Tok::P('('), _) => depth += 1,
                            (Tok::P(']') | Tok::P(')'), _) => depth = depth.saturating_sub(1),
                            (Tok::P(','), 0) => names.extend(last.take()),
                            (Tok::Id(s), 0) if s == "endmodule" => break,
                            (Tok::Id(s), 0) => last = Some(s.clone()),
                            _ => {}
                        }
                        k += 1;
                    }
                    names.extend(last);
                    for n in names {
                        match ports.iter_mut().find(|p| p.name == n) {
                            Some(p) => p.direction = Some(d.clone()),
                            // Declared but not in the header: a header-less module.
                            None => ports.push(Port {
                                name: n,
                                direction: Some(d.clone()),
                            }),
                        }
                    }
                }
                _ => k += 1,
            }
        }
        match modules.iter_mut().find(|m| m.name == name) {
            Some(m) => {
                for q in ports {
                    match m.ports.iter_mut().find(|p| p.name == q.name) {
                        Some(p) => {
                            if p.direction.is_none() {
                                p.direction = q.direction;
                            }
                        }
                        None => m.ports.push(q),
                    }
                }
            }
            None => modules.push(Module {
                name,
                line: mline,
                ports,
            }),
        }
    }
    Ok(VerilogFile {
        path: path.to_path_buf(),
        modules,
    })
}

pub fn read(path: &Path) -> ArqResult<VerilogFile> {
    let bytes = std::fs::read(path).map_err(|e| ArqError::io(path, &e))?;
    parse(&String::from_utf8_lossy(&bytes), path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn v(text: &str) -> ArqResult<VerilogFile> {
        parse(text, Path::new("t.v"))
    }

    fn ports(m: &Module) -> Vec<(&str, Option<&str>)> {
        m.ports
            .iter()
            .map(|p| (p.name.as_str(), p.direction.as_deref()))
            .collect()
    }

    #[test]
    fn ansi_ports_with_power_pins_under_ifdef() {
        let f = v(r#"`timescale 1ns / 1ps
`default_nettype none
/* a comment with module X ( in it */
module RH_INV_X1 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND
`endif
);
  assign Y = ~A; // endmodule in a comment
  specify
    (A => Y) = (0.073, 0.041);
  endspecify
endmodule

module RH_TAP (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);
endmodule
module EMPTY; endmodule
"#)
        .unwrap();
        assert_eq!(f.modules.len(), 3);
        let inv = f.get("RH_INV_X1").unwrap();
        assert_eq!(inv.line, 4);
        assert_eq!(
            ports(inv),
            [
                ("Y", Some("output")),
                ("A", Some("input")),
                ("VPWR", Some("inout")),
                ("VGND", Some("inout"))
            ]
        );
        assert_eq!(
            ports(f.get("RH_TAP").unwrap()),
            [("VPWR", Some("inout")), ("VGND", Some("inout"))]
        );
        assert!(f.get("EMPTY").unwrap().ports.is_empty());
    }

    const KIT: &str = r#"`ifndef X_V
`define X_V \
   1
primitive udp (Y, A); output Y; input A; table 0 : 1 ; ? : x ; endtable endprimitive
`ifdef FUNCTIONAL
module k__inv_1 (Y, A, VPWR);
    output Y; input A; input VPWR;
    wire [1:0] w;
    function f; input q; f = q; endfunction
    not n0 (Y, A);
endmodule
`else
module k__inv_1 (Y, A, VPWR, VGND);
    output Y ;
    input  A, VPWR, VGND ;
    supply1 VPB;
endmodule
`endif
"#;

    #[test]
    fn non_ansi_kit_style_and_duplicates() {
        let f = v(&format!("{KIT}`endif\n")).unwrap();
        assert_eq!(f.modules.len(), 1);
        assert_eq!(f.modules[0].line, 6);
        assert_eq!(
            ports(&f.modules[0]),
            [
                ("Y", Some("output")),
                ("A", Some("input")),
                ("VPWR", Some("input")),
                ("VGND", Some("input"))
            ]
        );
        // A module without a name, on line 19.
        let e = v(&format!("{KIT}module #(parameter W = 4) ;\n`endif\n")).unwrap_err();
        assert!(e.to_string().starts_with("ARQ-0016 t.v:19:"), "{e}");
        assert!(e.to_string().contains("without a name"), "{e}");
    }

    #[test]
    fn malformed_input_names_the_line() {
        let cases: &[(&str, usize, &str)] = &[
            ("module A (input x);\nassign y = x;\n", 1, "no `endmodule`"),
            ("module A (input x\n;\nendmodule\n", 1, "not closed"),
            (
                "module A (input x)\nwire y;\nendmodule\n",
                2,
                "expected `;`",
            ),
            ("`ifdef X\nmodule A; endmodule\n", 1, "without `endif"),
            ("module A; endmodule\n`endif\n", 2, "without `ifdef"),
            (
                "\n/* open\nmodule A; endmodule\n",
                2,
                "unterminated comment",
            ),
            ("module A;\nmodule B; endmodule\n", 2, "inside module A"),
            ("endmodule\n", 1, "without `module`"),
            ("module (x);\nendmodule\n", 1, "without a name"),
        ];
        for (text, line, what) in cases {
            let e = v(text).unwrap_err();
            let ArqError::Verilog { line: l, .. } = &e else {
                panic!("{e}")
            };
            assert_eq!(*l, *line, "{text:?}: {e}");
            assert!(e.to_string().contains(what), "{text:?}: {e}");
        }
    }
}
