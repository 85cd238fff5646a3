use anyhow::{anyhow, bail, Result};

#[derive(Clone, Copy, Debug, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Text(&'a str),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token<'_>, usize)>> {
    let bytes = text.as_bytes();
    let mut out = Vec::new();
    let mut i = 0;
    let mut line = 1;
    while i < bytes.len() {
        let c = bytes[i];
        match c {
            b'\n' => {
                line += 1;
                i += 1;
            }
            b' ' | b'\t' | b'\r' | b'\\' => i += 1,
            b'/' if bytes.get(i + 1) == Some(&b'*') => {
                let end = text[i + 2..]
                    .find("*/")
                    .ok_or_else(|| anyhow!("line {}: comment never closes", line))?;
                line += text[i..i + 2 + end].matches('\n').count();
                i += end + 4;
            }
            b'"' => {
                let end = text[i + 1..]
                    .find('"')
                    .ok_or_else(|| anyhow!("line {}: string never closes", line))?;
                let inner = &text[i + 1..i + 1 + end];
                out.push((Token::Text(inner), line));
                line += inner.matches('\n').count();
                i += end + 2;
            }
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                out.push((Token::Mark(c as char), line));
                i += 1;
            }
            _ => {
                let start = i;
                while i < bytes.len()
                    && !matches!(
                        bytes[i],
                        b' ' | b'\t' | b'\r' | b'\n' | b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"'
                    )
                {
                    i += 1;
                }
                out.push((Token::Word(&text[start..i]), line));
            }
        }
    }
    Ok(out)
}

/// One Liberty group with its attributes, as written (quotes removed).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_slice())
    }

    pub fn children<'a, 'k>(&'a self, kind: &'k str) -> impl Iterator<Item = &'a Group> + 'k
    where
        'a: 'k,
    {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Result<&Group> {
        let found: Vec<&Group> = self
            .children(kind)
            .filter(|g| g.args.first().map(String::as_str) == Some(name))
            .collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => bail!("{} ({}) has no {} ({})", self.kind, self.args.join(", "), kind, name),
            _ => bail!(
                "{} ({}) has {} groups {} ({})",
                self.kind,
                self.args.join(", "),
                found.len(),
                kind,
                name
            ),
        }
    }
}

struct Parser<'a> {
    tokens: Vec<(Token<'a>, usize)>,
    at: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<Token<'a>> {
        self.tokens.get(self.at).map(|t| t.0)
    }

    fn line(&self) -> usize {
        self.tokens
            .get(self.at)
            .or(self.tokens.last())
            .map(|t| t.1)
            .unwrap_or(0)
    }

    fn next(&mut self) -> Result<Token<'a>> {
        let t = self.peek().ok_or_else(|| anyhow!("the text ends inside a statement"))?;
        self.at += 1;
        Ok(t)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(m) if m == mark => Ok(()),
            other => bail!("line {}: expected '{}', found {:?}", line, mark, other),
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>> {
        self.expect('(')?;
        let mut args = Vec::new();
        loop {
            let line = self.line();
            match self.next()? {
                Token::Mark(')') => return Ok(args),
                Token::Mark(',') => {}
                Token::Word(w) | Token::Text(w) => args.push(w.to_string()),
                other => bail!("line {}: unexpected {:?} in an argument list", line, other),
            }
        }
    }

    /// One statement; groups whose kind `keep` refuses are skipped without building them.
    fn statement(&mut self, into: &mut Group, keep: &dyn Fn(&str, &[String]) -> bool) -> Result<()> {
        let line = self.line();
        let name = match self.next()? {
            Token::Word(w) => w,
            other => bail!("line {}: expected a name, found {:?}", line, other),
        };
        match self.peek() {
            Some(Token::Mark(':')) => {
                self.at += 1;
                let mut words = Vec::new();
                while let Some(t) = self.peek() {
                    match t {
                        Token::Mark(';') => {
                            self.at += 1;
                            break;
                        }
                        Token::Word(w) | Token::Text(w) if self.tokens[self.at].1 == line || words.is_empty() => {
                            words.push(w);
                            self.at += 1;
                        }
                        _ => break,
                    }
                }
                if words.is_empty() {
                    bail!("line {}: attribute {} has no value", line, name);
                }
                into.simple.push((name.to_string(), words.join(" ")));
            }
            Some(Token::Mark('(')) => {
                let args = self.arguments()?;
                match self.peek() {
                    Some(Token::Mark('{')) => {
                        self.at += 1;
                        if keep(name, &args) {
                            let mut group = Group {
                                kind: name.to_string(),
                                args,
                                ..Group::default()
                            };
                            self.body(&mut group, &|_, _| true)?;
                            into.groups.push(group);
                        } else {
                            self.skip_body(line)?;
                        }
                    }
                    Some(Token::Mark(';')) => {
                        self.at += 1;
                        into.complex.push((name.to_string(), args));
                    }
                    _ => into.complex.push((name.to_string(), args)),
                }
            }
            other => bail!("line {}: unexpected {:?} after {}", line, other, name),
        }
        Ok(())
    }

    fn body(&mut self, group: &mut Group, keep: &dyn Fn(&str, &[String]) -> bool) -> Result<()> {
        loop {
            match self.peek() {
                Some(Token::Mark('}')) => {
                    self.at += 1;
                    return Ok(());
                }
                Some(Token::Mark(';')) => self.at += 1,
                Some(_) => self.statement(group, keep)?,
                None => bail!("the text ends inside group {} ({})", group.kind, group.args.join(", ")),
            }
        }
    }

    fn skip_body(&mut self, line: usize) -> Result<()> {
        let mut depth = 1;
        while depth > 0 {
            match self
                .next()
                .map_err(|_| anyhow!("the group opened on line {} never closes", line))?
            {
                Token::Mark('{') => depth += 1,
                Token::Mark('}') => depth -= 1,
                _ => {}
            }
        }
        Ok(())
    }
}

/// Parse a Liberty library, building only the groups `keep` accepts directly inside the
/// library group (cells by name, table templates).
pub fn parse_library(text: &str, keep: &dyn Fn(&str, &[String]) -> bool) -> Result<Group> {
    let mut parser = Parser {
        tokens: tokens(text)?,
        at: 0,
    };
    let mut top = Group::default();
    let line = parser.line();
    match parser.next()? {
        Token::Word("library") => {}
        other => bail!("line {}: expected 'library', found {:?}", line, other),
    }
    top.kind = "library".into();
    top.args = parser.arguments()?;
    parser.expect('{')?;
    parser.body(&mut top, keep)?;
    if parser.peek().is_some() {
        bail!("line {}: text after the library group", parser.line());
    }
    Ok(top)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "library (l) {\n  time_unit : \"1ns\";\n  cell (a) { area : 1; pin (Q) { direction : output; } }\n  cell (b) { area : 2; }\n  cell (b) { area : 3; }\n}\n";

    #[test]
    fn kept_groups_are_built_and_the_rest_skipped() {
        let all = parse_library(TEXT, &|_, _| true).unwrap();
        assert_eq!(all.simple("time_unit"), Some("1ns"));
        assert_eq!(all.child("cell", "a").unwrap().child("pin", "Q").unwrap().simple("direction"), Some("output"));
        assert!(all.child("cell", "b").unwrap_err().to_string().contains("2 groups cell (b)"));
        assert!(all.child("cell", "nokit_cell").is_err());
        let only_a = parse_library(TEXT, &|kind, args| kind == "cell" && args[0] == "a").unwrap();
        assert_eq!(only_a.groups.len(), 1);
    }

    #[test]
    fn garbled_text_fails_naming_the_line() {
        assert!(parse_library("", &|_, _| true).is_err());
        assert!(parse_library("cell (a) { }", &|_, _| true).unwrap_err().to_string().contains("expected 'library'"));
        let open = parse_library(&TEXT.replace("  cell (b) { area : 3; }\n}\n", ""), &|_, _| true);
        assert!(open.unwrap_err().to_string().contains("ends inside group library"));
        let skipped = parse_library(&TEXT.replace("area : 3; }\n}\n", "area : 3;\n"), &|_, _| false);
        assert!(skipped.unwrap_err().to_string().contains("opened on line 5 never closes"));
        assert!(parse_library(&format!("{TEXT}cell (c) {{ }}\n"), &|_, _| true).unwrap_err().to_string().contains("line 7: text after"));
        assert!(parse_library(&TEXT.replace("area : 2;", "area : ;"), &|_, _| true).unwrap_err().to_string().contains("line 4"));
        assert!(parse_library(&TEXT.replace("\"1ns\"", "\"1ns"), &|_, _| true).unwrap_err().to_string().contains("string never closes"));
    }
}
