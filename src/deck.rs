use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

/// Values substituted into a deck template's `{{name}}` fields.
#[derive(Clone, Debug, Default)]
pub struct Values(BTreeMap<String, String>);

impl Values {
    pub fn new() -> Values {
        Values::default()
    }

    pub fn set(&mut self, name: &str, value: impl ToString) -> &mut Values {
        self.0.insert(name.to_string(), value.to_string());
        self
    }

    /// A number with every digit a double holds.
    pub fn number(&mut self, name: &str, value: f64) -> &mut Values {
        self.set(name, format!("{value:.16e}"))
    }
}

/// Fill every `{{name}}` of a template. A field with no value, or a value that no field uses,
/// is an error, so a template and its caller cannot drift apart unseen.
pub fn render(template: &str, values: &Values) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used: Vec<&str> = Vec::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| anyhow!("unclosed '{{{{' in template"))?;
        let name = after[..end].trim();
        let value = values
            .0
            .get(name)
            .ok_or_else(|| anyhow!("template field '{}' has no value", name))?;
        out.push_str(value);
        used.push(values.0.get_key_value(name).map(|(k, _)| k.as_str()).unwrap_or(name));
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    let unused: Vec<&String> = values.0.keys().filter(|k| !used.contains(&k.as_str())).collect();
    if !unused.is_empty() {
        bail!("values that the template never uses: {:?}", unused);
    }
    Ok(out)
}

/// Read a template from `decks/` of the project.
pub fn template(root: &Path, name: &str) -> Result<String> {
    let path = root.join("decks").join(name);
    fs::read_to_string(&path).with_context(|| format!("cannot read deck template {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_fields() {
        let mut v = Values::new();
        v.set("vdd", 1.8).set("cell", "inv");
        assert_eq!(render("V1 a 0 {{vdd}} {{ cell }} {x}", &v).unwrap(), "V1 a 0 1.8 inv {x}");
    }

    #[test]
    fn missing_and_unused_values_fail() {
        let mut v = Values::new();
        v.set("vdd", 1.8);
        assert!(render("{{vdd}} {{temp}}", &v).is_err());
        v.set("temp", 25).set("spare", 1);
        assert!(render("{{vdd}} {{temp}}", &v).is_err());
        assert!(render("{{vdd", &Values::new()).is_err());
    }

    #[test]
    fn numbers_keep_every_digit() {
        let mut v = Values::new();
        v.number("t", 1.2345678901234567e-10);
        let text = render("{{t}}", &v).unwrap();
        assert_eq!(text.parse::<f64>().unwrap(), 1.2345678901234567e-10);
    }
}
