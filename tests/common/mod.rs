use super::Corner;

/// the typical corner at 3.3 V and 27 C
#[allow(dead_code)]
pub fn corner() -> Corner {
    named("tt")
}

/// a corner at 3.3 V and 27 C whose process is its name's first part
#[allow(dead_code)]
pub fn named(name: &str) -> Corner {
    Corner {
        name: name.into(),
        process: name.split('_').next().unwrap_or(name).into(),
        vdd: 3.3,
        temp: 27.0,
        res: None,
        cap: None,
    }
}
