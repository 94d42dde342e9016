//! Boolean expressions of the symbolic sources (`function`, `recovery`): `!`/`~`, `&`, `^`, `|`,
//! parentheses, identifiers and the constants 0/1, parsed into a tree and evaluated on named
//! values. Precedence from high to low: not, and, xor, or (Verilog's).

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

fn tokens(s: &str) -> Vec<String> {
    let mut out = vec![];
    let mut cur = String::new();
    for c in s.chars() {
        if c.is_ascii_alphanumeric() || c == '_' {
            cur.push(c);
            continue;
        }
        if !cur.is_empty() {
            out.push(std::mem::take(&mut cur));
        }
        if !c.is_whitespace() {
            out.push(c.to_string());
        }
    }
    if !cur.is_empty() {
        out.push(cur);
    }
    out
}

struct Parser {
    toks: Vec<String>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.toks.get(self.at).map(String::as_str)
    }
    fn next(&mut self) -> Option<String> {
        self.at += 1;
        self.toks.get(self.at - 1).cloned()
    }
    /// One precedence level: `ops` joins operands parsed by `sub`.
    fn binary(&mut self, op: &str, sub: fn(&mut Parser) -> Result<Expr>, make: fn(Box<Expr>, Box<Expr>) -> Expr) -> Result<Expr> {
        let mut e = sub(self)?;
        while self.peek() == Some(op) {
            self.next();
            e = make(Box::new(e), Box::new(sub(self)?));
        }
        Ok(e)
    }
    fn or(&mut self) -> Result<Expr> {
        self.binary("|", Parser::xor, Expr::Or)
    }
    fn xor(&mut self) -> Result<Expr> {
        self.binary("^", Parser::and, Expr::Xor)
    }
    fn and(&mut self) -> Result<Expr> {
        self.binary("&", Parser::unary, Expr::And)
    }
    fn unary(&mut self) -> Result<Expr> {
        match self.next().as_deref() {
            Some("!") | Some("~") => Ok(Expr::Not(Box::new(self.unary()?))),
            Some("(") => {
                let e = self.or()?;
                match self.next().as_deref() {
                    Some(")") => Ok(e),
                    t => bail!("expected `)`, found {t:?}"),
                }
            }
            Some("0") => Ok(Expr::Const(false)),
            Some("1") => Ok(Expr::Const(true)),
            Some(t) if t.chars().next().is_some_and(|c| c.is_ascii_alphabetic()) => Ok(Expr::Var(t.to_string())),
            t => bail!("unexpected token {t:?}"),
        }
    }
}

impl Expr {
    pub fn parse(s: &str) -> Result<Expr> {
        let mut p = Parser { toks: tokens(s), at: 0 };
        let e = p.or().map_err(|e| anyhow!("expression `{s}`: {e}"))?;
        if p.at != p.toks.len() {
            bail!("expression `{s}`: trailing tokens from `{}`", p.toks[p.at]);
        }
        Ok(e)
    }

    pub fn eval(&self, v: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Var(n) => *v.get(n).ok_or_else(|| anyhow!("no value for `{n}`"))?,
            Expr::Const(b) => *b,
            Expr::Not(a) => !a.eval(v)?,
            Expr::And(a, b) => a.eval(v)? && b.eval(v)?,
            Expr::Xor(a, b) => a.eval(v)? ^ b.eval(v)?,
            Expr::Or(a, b) => a.eval(v)? || b.eval(v)?,
        })
    }

    /// Variables in order of first use.
    pub fn vars(&self, out: &mut Vec<String>) {
        match self {
            Expr::Var(n) if !out.contains(n) => out.push(n.clone()),
            Expr::Var(_) | Expr::Const(_) => {}
            Expr::Not(a) => a.vars(out),
            Expr::And(a, b) | Expr::Xor(a, b) | Expr::Or(a, b) => {
                a.vars(out);
                b.vars(out);
            }
        }
    }
}

/// `"P = A; Q = A ^ B"` -> [("P", A), ("Q", A ^ B)].
pub fn assignments(s: &str) -> Result<Vec<(String, Expr)>> {
    s.split(';')
        .map(|a| {
            let (l, r) = a.split_once('=').ok_or_else(|| anyhow!("`{a}`: no `=`"))?;
            let l = l.trim();
            if l.is_empty() || !l.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("`{a}`: bad output name");
            }
            Ok((l.to_string(), Expr::parse(r)?))
        })
        .collect()
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn precedence_and_values() {
        let e = Expr::parse("A & B ^ C | !D").unwrap();
        let v = |a, b, c, d| [("A", a), ("B", b), ("C", c), ("D", d)].into_iter().map(|(k, x)| (k.to_string(), x)).collect::<BTreeMap<_, _>>();
        assert!(e.eval(&v(true, true, false, true)).unwrap());
        assert!(!e.eval(&v(true, true, true, true)).unwrap());
        assert!(e.eval(&v(false, false, false, false)).unwrap());
        assert!(Expr::parse("(A & B").is_err() && Expr::parse("A B").is_err());
        let a = assignments("P = A; R = (A & B) ^ C").unwrap();
        assert_eq!(a.len(), 2);
        let mut vars = vec![];
        a[1].1.vars(&mut vars);
        assert_eq!(vars, ["A", "B", "C"]);
    }
}
