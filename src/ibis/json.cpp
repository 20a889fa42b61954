// ---------------------------------------------------------------------------
// json.cpp  JSON view of an IBIS file for other tools
// ---------------------------------------------------------------------------
#include "ibis/json.h"

#include <cmath>

namespace gadrive::ibis {

namespace {

using json = nlohmann::json;

json value_of(double value) {
  if (std::isnan(value)) return nullptr;
  return value;
}

json triple_of(const Triple& triple) {
  json result = json::object();
  for (int column : {typ, min, max}) result[column_names[column]] = value_of(triple[column]);
  return result;
}

json table_of(const IvTable& table) {
  if (table.empty()) return nullptr;
  json result = {{"voltage", json::array()}};
  for (int column : {typ, min, max}) result[column_names[column]] = json::array();
  for (size_t row = 0; row < table.voltage.size(); ++row) {
    result["voltage"].push_back(value_of(table.voltage[row]));
    for (int column : {typ, min, max})
      result[column_names[column]].push_back(
          row < table.current.size() ? value_of(table.current[row][column]) : json(nullptr));
  }
  return result;
}

json ramp_of(const Model& model) {
  if (!model.has_ramp) return nullptr;
  const Ramp& ramp = model.ramp;
  return {
      {"dv_rise", triple_of(ramp.dv_rise)},
      {"dt_rise", triple_of(ramp.dt_rise)},
      {"dv_fall", triple_of(ramp.dv_fall)},
      {"dt_fall", triple_of(ramp.dt_fall)},
      {"r_load",  value_of(ramp.r_load)},
  };
}

json waveforms_of(const std::vector<Waveform>& waveforms) {
  json result = json::array();
  for (const auto& waveform : waveforms) {
    json entry = {
        {"r_fixture", value_of(waveform.r_fixture)},
        {"v_fixture", triple_of(waveform.v_fixture)},
        {"c_fixture", value_of(waveform.c_fixture)},
        {"time",      json::array()},
    };
    for (int column : {typ, min, max}) entry[column_names[column]] = json::array();
    for (size_t row = 0; row < waveform.time.size(); ++row) {
      entry["time"].push_back(value_of(waveform.time[row]));
      for (int column : {typ, min, max})
        entry[column_names[column]].push_back(row < waveform.voltage.size()
                                                  ? value_of(waveform.voltage[row][column])
                                                  : json(nullptr));
    }
    result.push_back(entry);
  }
  return result;
}

json schedule_of(const std::vector<ScheduleRow>& rows) {
  json result = json::array();
  for (const auto& row : rows)
    result.push_back({
        {"model",        row.model},
        {"rise_on_dly",  value_of(row.rise_on_dly)},
        {"rise_off_dly", value_of(row.rise_off_dly)},
        {"fall_on_dly",  value_of(row.fall_on_dly)},
        {"fall_off_dly", value_of(row.fall_off_dly)},
    });
  return result;
}

json model_of(const Model& model) {
  return {
      {"name",              model.name},
      {"model_type",        model.model_type},
      {"polarity",          model.polarity},
      {"enable",            model.enable},
      {"description",       model.description},
      {"c_comp",            triple_of(model.c_comp)},
      {"temperature_range", triple_of(model.temperature_range)},
      {"voltage_range",     triple_of(model.voltage_range)},
      {"vinl",              triple_of(model.vinl)},
      {"vinh",              triple_of(model.vinh)},
      {"pulldown",          table_of(model.pulldown)},
      {"pullup",            table_of(model.pullup)},
      {"gnd_clamp",         table_of(model.gnd_clamp)},
      {"power_clamp",       table_of(model.power_clamp)},
      {"ramp",              ramp_of(model)},
      {"rising",            waveforms_of(model.rising)},
      {"falling",           waveforms_of(model.falling)},
      {"driver_schedule",   schedule_of(model.driver_schedule)},
  };
}

}  // namespace

json to_json(const File& file) {
  json pins = json::array();
  for (const auto& pin : file.pins)
    pins.push_back({{"name", pin.name}, {"signal", pin.signal}, {"model", pin.model}});

  json selectors = json::array();
  for (const auto& selector : file.selectors) {
    json entries = json::array();
    for (const auto& entry : selector.entries)
      entries.push_back({{"model", entry.model}, {"description", entry.description}});
    selectors.push_back({{"name", selector.name}, {"entries", entries}});
  }

  json models = json::array();
  for (const auto& model : file.models) models.push_back(model_of(model));

  return {
      {"ibis_version", file.ibis_version},
      {"file_name",    file.file_name},
      {"file_rev",     file.file_rev},
      {"source",       file.source},
      {"notes",        file.notes},
      {"component",    file.component},
      {"manufacturer", file.manufacturer},
      {"pins",         pins},
      {"selectors",    selectors},
      {"models",       models},
  };
}

}  // namespace gadrive::ibis
