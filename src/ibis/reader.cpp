// ---------------------------------------------------------------------------
// reader.cpp  strict reader for the IBIS files gadrive writes
// ---------------------------------------------------------------------------
#include "ibis/reader.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "ibis/syntax.h"

namespace gadrive::ibis {

namespace {

enum class Section {
  none,
  single_line,
  source,
  notes,
  skipped,
  component,
  package,
  pins,
  selector,
  model,
  model_spec,
  table,
  ramp,
  waveform,
  schedule,
};

struct Reference {
  std::string model;
  int         line;
  std::string owner;
};

bool is_space(char character) {
  return std::isspace(static_cast<unsigned char>(character)) != 0;
}

std::string trim(const std::string& text) {
  size_t first = 0;
  while (first < text.size() && is_space(text[first])) ++first;
  size_t last = text.size();
  while (last > first && is_space(text[last - 1])) --last;
  return text.substr(first, last - first);
}

bool blank(const std::string& text) {
  for (char character : text)
    if (!is_space(character)) return false;
  return true;
}

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> tokens;
  std::istringstream       stream(text);
  std::string              token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

// "Vinl = 0.8" and "Vinl=0.8" read as two tokens
std::vector<std::string> split_assignment(std::string text) {
  for (char& character : text)
    if (character == '=') character = ' ';
  return split(text);
}

// ---------------------------------------------------------------------------
// parser
// ---------------------------------------------------------------------------
class Parser {
 public:
  explicit Parser(std::string name) : name_(std::move(name)) {}

  File run(const std::string& text) {
    std::istringstream stream(text);
    std::string        line;
    while (!ended_ && std::getline(stream, line)) {
      ++line_number_;
      if (!line.empty() && line.back() == '\r') line.pop_back();
      read_line(line);
    }
    if (!ended_) fail("missing [End]");
    finish();
    return std::move(file_);
  }

 private:
  std::string name_;
  File        file_;
  char        comment_        = '|';
  int         line_number_    = 0;
  Section     section_        = Section::none;
  bool        ended_          = false;
  bool        has_version_    = false;
  bool        has_component_  = false;
  bool        has_model_      = false;
  bool        describing_     = false;
  size_t      pin_columns_    = 3;

  // table being read
  IvTable Model::*table_      = nullptr;
  std::string     table_name_;
  int             table_line_ = 0;

  // V-t table or schedule being read
  std::vector<Waveform> Model::*waveforms_     = nullptr;
  std::string                   waveform_name_;
  int                           waveform_line_ = 0;
  std::set<std::string>         fixture_keys_;
  int                           schedule_line_ = 0;

  std::set<std::string>  model_keywords_;
  std::vector<Reference> references_;

  [[noreturn]] void fail_at(int line, const std::string& message) const {
    throw std::runtime_error(name_ + ":" + std::to_string(line) + ": " + message);
  }
  [[noreturn]] void fail(const std::string& message) const { fail_at(line_number_, message); }

  Model& model() { return file_.models.back(); }

  double number(const std::string& token) const {
    auto value = parse_number(token);
    if (!value) fail("cannot read '" + token + "' as a number");
    return *value;
  }

  Triple triple(const std::vector<std::string>& tokens, size_t first) const {
    return {number(tokens[first]), number(tokens[first + 1]), number(tokens[first + 2])};
  }

  void expect_count(const std::vector<std::string>& tokens, size_t count,
                    const std::string& what) const {
    if (tokens.size() != count)
      fail(what + " needs " + std::to_string(count) + " columns, found " +
           std::to_string(tokens.size()));
  }

  // -------------------------------------------------------------------------
  // lines
  // -------------------------------------------------------------------------
  void read_line(const std::string& line) {
    // description comments directly below [Model]
    if (describing_) {
      if (!line.empty() && line[0] == comment_) {
        describe(line.substr(1));
        return;
      }
      describing_ = false;
    }

    // [Comment Char] is read before its own character can cut the line
    if (!line.empty() && line[0] == '[') {
      size_t close = line.find(']');
      if (close != std::string::npos && keyword_key(line.substr(1, close - 1)) == "comment char") {
        comment_character(trim(line.substr(close + 1)));
        return;
      }
    }

    std::string content = line.substr(0, line.find(comment_));
    if (blank(content)) {
      if (section_ == Section::notes && blank(line)) file_.notes.emplace_back();
      return;
    }
    if (content[0] == '[') {
      keyword(content);
      return;
    }
    body(content);
  }

  void describe(const std::string& text) {
    size_t indent = 0;
    while (indent < text.size() && text[indent] == ' ') ++indent;
    auto& description = model().description;
    if (indent >= 2 && !description.empty())
      description.back() += " " + trim(text);
    else
      description.push_back(trim(text));
  }

  void comment_character(const std::string& rest) {
    if (!has_version_) fail("[IBIS Ver] must be the first keyword");
    finish_section();
    auto        tokens = split(rest);
    std::string form   = tokens.size() == 1 ? tokens[0] : "";
    if (form.size() != 6 || form[1] != '_' || keyword_key(form.substr(2)) != "char")
      fail("[Comment Char] needs the form |_char");
    char character = form[0];
    bool letter    = std::isalnum(static_cast<unsigned char>(character)) != 0;
    if (letter || character == '[')
      fail("'" + std::string(1, character) + "' cannot be the comment character");
    comment_ = character;
    section_ = Section::single_line;
  }

  // -------------------------------------------------------------------------
  // keywords
  // -------------------------------------------------------------------------
  void keyword(const std::string& content) {
    size_t close = content.find(']');
    if (close == std::string::npos) fail("keyword without a closing ']'");
    std::string key  = keyword_key(content.substr(1, close - 1));
    std::string rest = trim(content.substr(close + 1));

    finish_section();
    if (!has_version_ && key != "ibis ver") fail("[IBIS Ver] must be the first keyword");

    if (key == "ibis ver") {
      if (has_version_) fail("[IBIS Ver] appears twice");
      has_version_       = true;
      file_.ibis_version = single_word(rest, "[IBIS Ver]");
      section_           = Section::single_line;
    } else if (key == "file name") {
      file_.file_name = single_word(rest, "[File Name]");
      section_        = Section::single_line;
    } else if (key == "file rev") {
      file_.file_rev = rest;
      section_       = Section::single_line;
    } else if (key == "source") {
      file_.source = rest;
      section_     = Section::source;
    } else if (key == "notes") {
      if (!rest.empty()) file_.notes.push_back(rest);
      section_ = Section::notes;
    } else if (key == "component") {
      if (has_component_) fail("a second [Component] is not supported");
      if (has_model_) fail("[Component] after a [Model]");
      if (rest.empty()) fail("[Component] needs a name");
      has_component_  = true;
      file_.component = rest;
      section_        = Section::component;
    } else if (key == "manufacturer") {
      in_component("[Manufacturer]");
      file_.manufacturer = rest;
      section_           = Section::single_line;
    } else if (key == "package") {
      in_component("[Package]");
      nothing_after(rest, "[Package]");
      section_ = Section::package;
    } else if (key == "pin") {
      in_component("[Pin]");
      auto headings = split(rest);
      pin_columns_  = headings.size() >= 2 ? headings.size() + 1 : 3;
      section_      = Section::pins;
    } else if (key == "model selector") {
      in_component("[Model Selector]");
      file_.selectors.push_back({single_word(rest, "[Model Selector]"), {}});
      section_ = Section::selector;
    } else if (key == "model") {
      open_model(rest);
    } else if (key == "model spec") {
      in_model("[Model Spec]");
      once(key, "[Model Spec]");
      nothing_after(rest, "[Model Spec]");
      section_ = Section::model_spec;
    } else if (key == "temperature range" || key == "voltage range") {
      bool temperature = key == "temperature range";
      const char* what = temperature ? "[Temperature Range]" : "[Voltage Range]";
      in_model(what);
      once(key, what);
      auto tokens = split(rest);
      if (tokens.size() != 3) fail(std::string(what) + " needs typ, min and max");
      (temperature ? model().temperature_range : model().voltage_range) = triple(tokens, 0);
      section_ = Section::single_line;
    } else if (key == "pulldown" || key == "pullup" || key == "gnd clamp" || key == "power clamp") {
      open_table(key, rest);
    } else if (key == "ramp") {
      in_model("[Ramp]");
      once(key, "[Ramp]");
      nothing_after(rest, "[Ramp]");
      model().has_ramp = true;
      section_         = Section::ramp;
    } else if (key == "rising waveform" || key == "falling waveform") {
      open_waveform(key, rest);
    } else if (key == "driver schedule") {
      in_model("[Driver Schedule]");
      once(key, "[Driver Schedule]");
      nothing_after(rest, "[Driver Schedule]");
      schedule_line_ = line_number_;
      section_       = Section::schedule;
    } else if (key == "end") {
      ended_ = true;
    } else {
      section_ = Section::skipped;
    }
  }

  std::string single_word(const std::string& rest, const std::string& what) const {
    auto tokens = split(rest);
    if (tokens.size() != 1) fail(what + " needs exactly one name");
    return tokens[0];
  }

  void nothing_after(const std::string& rest, const std::string& what) const {
    if (!rest.empty()) fail("unexpected text after " + what);
  }

  void in_component(const std::string& what) const {
    if (!has_component_) fail(what + " outside a [Component]");
    if (has_model_) fail(what + " after a [Model]");
  }

  void in_model(const std::string& what) const {
    if (!has_model_) fail(what + " outside a [Model]");
  }

  void once(const std::string& key, const std::string& what) {
    if (!model_keywords_.insert(key).second)
      fail(what + " appears twice in [Model] " + model().name);
  }

  void open_model(const std::string& rest) {
    std::string name = single_word(rest, "[Model]");
    for (const auto& existing : file_.models)
      if (existing.name == name) fail("[Model] " + name + " appears twice");

    Model model;
    model.name     = name;
    model.polarity = "";
    model.enable   = "";
    file_.models.push_back(model);
    has_model_  = true;
    describing_ = true;
    model_keywords_.clear();
    section_ = Section::model;
  }

  void open_table(const std::string& key, const std::string& rest) {
    table_name_ = key == "pulldown"    ? "[Pulldown]"
                  : key == "pullup"    ? "[Pullup]"
                  : key == "gnd clamp" ? "[GND Clamp]"
                                       : "[POWER Clamp]";
    in_model(table_name_);
    once(key, table_name_);
    nothing_after(rest, table_name_);
    table_      = key == "pulldown"    ? &Model::pulldown
                  : key == "pullup"    ? &Model::pullup
                  : key == "gnd clamp" ? &Model::gnd_clamp
                                       : &Model::power_clamp;
    table_line_ = line_number_;
    section_    = Section::table;
  }

  void open_waveform(const std::string& key, const std::string& rest) {
    bool rising    = key == "rising waveform";
    waveform_name_ = rising ? "[Rising Waveform]" : "[Falling Waveform]";
    in_model(waveform_name_);
    nothing_after(rest, waveform_name_);
    waveforms_ = rising ? &Model::rising : &Model::falling;
    (model().*waveforms_).emplace_back();
    waveform_line_ = line_number_;
    fixture_keys_.clear();
    section_ = Section::waveform;
  }

  void finish_section() {
    if (section_ == Section::table) {
      size_t rows = (model().*table_).voltage.size();
      if (rows < min_table_rows)
        fail_at(table_line_, table_name_ + " has " + std::to_string(rows) + " rows, fewer than " +
                                 std::to_string(min_table_rows));
    }
    if (section_ == Section::waveform) {
      size_t rows = (model().*waveforms_).back().time.size();
      if (rows < min_table_rows)
        fail_at(waveform_line_, waveform_name_ + " has " + std::to_string(rows) +
                                    " rows, fewer than " + std::to_string(min_table_rows));
      for (const char* required : {"R_fixture", "V_fixture"})
        if (fixture_keys_.count(keyword_key(required)) == 0)
          fail_at(waveform_line_, waveform_name_ + " has no " + required);
    }
    if (section_ == Section::schedule && model().driver_schedule.empty())
      fail_at(schedule_line_, "[Driver Schedule] has no rows");
    section_ = Section::none;
  }

  // -------------------------------------------------------------------------
  // keyword contents
  // -------------------------------------------------------------------------
  void body(const std::string& content) {
    switch (section_) {
      case Section::none:
        fail("text outside any keyword");
      case Section::single_line:
        fail("unexpected line after a one-line keyword");
      case Section::skipped:
        return;
      case Section::source:
        file_.source += (file_.source.empty() ? "" : " ") + trim(content);
        return;
      case Section::notes:
        note(content);
        return;
      case Section::component:
        component_line(content);
        return;
      case Section::package:
        package_line(content);
        return;
      case Section::pins:
        pin_line(content);
        return;
      case Section::selector:
        selector_line(content);
        return;
      case Section::model:
        model_line(content);
        return;
      case Section::model_spec:
        model_spec_line(content);
        return;
      case Section::table:
        table_line(content);
        return;
      case Section::ramp:
        ramp_line(content);
        return;
      case Section::waveform:
        waveform_line(content);
        return;
      case Section::schedule:
        schedule_line(content);
        return;
    }
  }

  void note(const std::string& content) {
    auto& notes = file_.notes;
    if (is_space(content[0]) && !notes.empty() && !notes.back().empty())
      notes.back() += " " + trim(content);
    else
      notes.push_back(trim(content));
  }

  void component_line(const std::string& content) {
    auto        tokens = split(content);
    std::string key    = keyword_key(tokens[0]);
    if (key != "si location" && key != "timing location") fail("unexpected line in [Component]");
  }

  void package_line(const std::string& content) {
    auto tokens = split(content);
    expect_count(tokens, 4, "[Package] row");
    std::string key = keyword_key(tokens[0]);
    if (key != "r pkg" && key != "l pkg" && key != "c pkg")
      fail("unknown [Package] parameter " + tokens[0]);
    triple(tokens, 1);
  }

  void pin_line(const std::string& content) {
    auto tokens = split(content);
    if (tokens.size() != 3 && tokens.size() != pin_columns_)
      fail("[Pin] row needs " + std::to_string(pin_columns_) + " columns, found " +
           std::to_string(tokens.size()));
    for (size_t index = 3; index < tokens.size(); ++index) number(tokens[index]);
    file_.pins.push_back({tokens[0], tokens[1], tokens[2]});
    references_.push_back({tokens[2], line_number_, "pin " + tokens[0]});
  }

  void selector_line(const std::string& content) {
    std::string text  = trim(content);
    size_t      split = text.find_first_of(" \t");
    std::string model = text.substr(0, split);
    std::string description = split == std::string::npos ? "" : trim(text.substr(split));
    auto&       selector    = file_.selectors.back();
    selector.entries.push_back({model, description});
    references_.push_back({model, line_number_, "[Model Selector] " + selector.name});
  }

  void model_line(const std::string& content) {
    auto        tokens = split_assignment(content);
    std::string key    = keyword_key(tokens[0]);
    if (key == "model type") {
      expect_count(tokens, 2, tokens[0]);
      model().model_type = tokens[1];
    } else if (key == "polarity" || key == "enable") {
      expect_count(tokens, 2, tokens[0]);
      (key == "polarity" ? model().polarity : model().enable) = tokens[1];
    } else if (key == "vinl" || key == "vinh") {
      expect_count(tokens, 2, tokens[0]);
      (key == "vinl" ? model().vinl : model().vinh)[typ] = number(tokens[1]);
    } else if (key == "c comp") {
      expect_count(tokens, 4, "C_comp");
      model().c_comp = triple(tokens, 1);
    }
  }

  void model_spec_line(const std::string& content) {
    auto        tokens = split(content);
    std::string key    = keyword_key(tokens[0]);
    if (key != "vinl" && key != "vinh") return;
    expect_count(tokens, 4, tokens[0]);
    (key == "vinl" ? model().vinl : model().vinh) = triple(tokens, 1);
  }

  void table_line(const std::string& content) {
    auto tokens = split(content);
    expect_count(tokens, 4, table_name_ + " row");
    IvTable& table = model().*table_;
    if (table.voltage.size() >= max_table_rows)
      fail(table_name_ + " has more than " + std::to_string(max_table_rows) + " rows");

    double voltage = number(tokens[0]);
    if (std::isnan(voltage)) fail(table_name_ + " voltage cannot be NA");
    if (!table.voltage.empty() && !(voltage > table.voltage.back()))
      fail(table_name_ + " voltages do not increase");
    table.voltage.push_back(voltage);
    table.current.push_back(triple(tokens, 1));
  }

  void ramp_line(const std::string& content) {
    auto        tokens = split_assignment(content);
    std::string key    = keyword_key(tokens[0]);
    Ramp&       ramp   = model().ramp;
    if (key == "dv/dt r" || key == "dv/dt f") {
      expect_count(tokens, 4, tokens[0]);
      bool rise = key == "dv/dt r";
      for (int column : {typ, min, max}) {
        auto [swing, time] = ratio(tokens[1 + column]);
        (rise ? ramp.dv_rise : ramp.dv_fall)[column] = swing;
        (rise ? ramp.dt_rise : ramp.dt_fall)[column] = time;
      }
    } else if (key == "r load") {
      expect_count(tokens, 2, "R_load");
      ramp.r_load = number(tokens[1]);
      if (std::isnan(ramp.r_load)) fail("R_load cannot be NA");
    } else {
      fail("unknown [Ramp] parameter " + tokens[0]);
    }
  }

  // A line with '=' sets a fixture value; the rows follow them.
  void waveform_line(const std::string& content) {
    Waveform& waveform = (model().*waveforms_).back();
    if (content.find('=') != std::string::npos) {
      fixture_line(waveform, content);
      return;
    }

    auto tokens = split(content);
    expect_count(tokens, 4, waveform_name_ + " row");
    if (waveform.time.size() >= max_waveform_rows)
      fail(waveform_name_ + " has more than " + std::to_string(max_waveform_rows) + " rows");

    double time = number(tokens[0]);
    if (std::isnan(time)) fail(waveform_name_ + " time cannot be NA");
    if (!waveform.time.empty() && !(time > waveform.time.back()))
      fail(waveform_name_ + " times do not increase");
    waveform.time.push_back(time);
    waveform.voltage.push_back(triple(tokens, 1));
  }

  void fixture_line(Waveform& waveform, const std::string& content) {
    auto        tokens = split_assignment(content);
    std::string key    = keyword_key(tokens[0]);
    if (!waveform.time.empty()) fail(tokens[0] + " after the rows of " + waveform_name_);
    expect_count(tokens, 2, tokens[0]);
    if (!fixture_keys_.insert(key).second)
      fail(tokens[0] + " appears twice in " + waveform_name_);

    double value = number(tokens[1]);
    bool   na    = std::isnan(value);
    if (key == "r fixture" && !na) {
      waveform.r_fixture = value;
    } else if (key == "v fixture" && !na) {
      waveform.v_fixture[typ] = value;
    } else if (key == "v fixture min") {
      waveform.v_fixture[min] = value;
    } else if (key == "v fixture max") {
      waveform.v_fixture[max] = value;
    } else if (key == "c fixture" && !na) {
      waveform.c_fixture = value;
    } else if (na && (key == "r fixture" || key == "v fixture" || key == "c fixture")) {
      fail(tokens[0] + " cannot be NA");
    } else {
      fail("unsupported " + waveform_name_ + " parameter " + tokens[0]);
    }
  }

  void schedule_line(const std::string& content) {
    auto tokens = split(content);
    expect_count(tokens, 5, "[Driver Schedule] row");
    ScheduleRow row;
    row.model        = tokens[0];
    row.rise_on_dly  = number(tokens[1]);
    row.rise_off_dly = number(tokens[2]);
    row.fall_on_dly  = number(tokens[3]);
    row.fall_off_dly = number(tokens[4]);
    model().driver_schedule.push_back(row);
    references_.push_back({row.model, line_number_, "[Driver Schedule] of " + model().name});
  }

  std::pair<double, double> ratio(const std::string& token) const {
    if (keyword_key(token) == "na") return {NAN, NAN};
    size_t slash = token.find('/');
    if (slash == std::string::npos) fail("ramp value '" + token + "' is not of the form dV/dt");
    double swing = number(token.substr(0, slash));
    double time  = number(token.substr(slash + 1));
    if (std::isnan(swing) || std::isnan(time))
      fail("ramp value '" + token + "' mixes NA with a number");
    return {swing, time};
  }

  // -------------------------------------------------------------------------
  // whole file
  // -------------------------------------------------------------------------
  void finish() {
    if (!has_component_) fail("no [Component]");

    // blank notes at either end are layout
    auto& notes = file_.notes;
    while (!notes.empty() && notes.back().empty()) notes.pop_back();
    size_t leading = 0;
    while (leading < notes.size() && notes[leading].empty()) ++leading;
    notes.erase(notes.begin(), notes.begin() + static_cast<long>(leading));

    for (const auto& selector : file_.selectors)
      if (selector.entries.empty()) fail("[Model Selector] " + selector.name + " has no entries");

    for (const auto& reference : references_) {
      std::string upper;
      for (char character : reference.model)
        upper += static_cast<char>(std::toupper(static_cast<unsigned char>(character)));
      bool supply   = upper == "POWER" || upper == "GND" || upper == "NC";
      bool is_model = file_.find_model(reference.model) != nullptr;
      bool is_selector = false;
      for (const auto& selector : file_.selectors)
        if (selector.name == reference.model) is_selector = true;
      bool pin = reference.owner.rfind("pin ", 0) == 0;
      if (is_model || (pin && (supply || is_selector))) continue;
      fail_at(reference.line,
              reference.owner + " names an unknown model '" + reference.model + "'");
    }
  }
};

}  // namespace

// ---------------------------------------------------------------------------
// public entry points
// ---------------------------------------------------------------------------
File parse_ibis(const std::string& text, const std::string& name_for_errors) {
  Parser parser(name_for_errors);
  return parser.run(text);
}

File read_ibis(const std::string& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw std::runtime_error(path + ": cannot open");
  std::ostringstream contents;
  contents << stream.rdbuf();
  return parse_ibis(contents.str(), path);
}

}  // namespace gadrive::ibis
